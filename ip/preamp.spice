.subckt preamp inp inn outp outn en nbias vdd vss
* enable
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw nbias en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the nfet alone stalls near 0.76 V at ss and -40 C, short of the bias, so a low-vt
* pfet beside it passes the rest (about 7 kohm at 0.9 V there)
xswp nbias enb tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff tail_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* local filter, so tail kickback at twice the clock stays off the shared nbias line
xcf tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* the tank sits near vdd/2, too low for pair and tail, so its swing is ac coupled onto about 0.6 vdd
xrtop vdd input_cm vss sky130_fd_pr__res_high_po_0p35 l=22
xrbot input_cm bias_foot vss sky130_fd_pr__res_high_po_0p35 l=36
xfoot bias_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp inp gate_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn inn gate_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgp input_cm gate_p vss sky130_fd_pr__res_high_po_0p35 l=30
xrgn input_cm gate_n vss sky130_fd_pr__res_high_po_0p35 l=30

* tail, 10 x 50 uA
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5

* input pair, small so each tank side sees about 12 fF
xinp outn gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xinn outp gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* loads, about 1.6 kohm; the swing at 4 GHz is set by the divider clock load
xrp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=5.5
xrn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=5.5
.ends
