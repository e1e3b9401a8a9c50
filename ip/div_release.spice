.subckt div_release ref div_rst clk clkb rstp rstn hold en nbias vdd vccd vss
* While div_rst is high the chain is held only while ref is low, so it restarts on the
* reference edge itself and the delay of the logic's flip-flop on div_rst stays out of the
* landing. Three CML latches on the Q pre-amplifier then time the reset to a 4 GHz edge.

* an open reference pin reads low, so div_rst alone then holds the chain
xkeep ref vss vss sky130_fd_pr__res_high_po_0p35 l=150

* hold = div_rst and not ref
xpi armed_n div_rst vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni armed_n div_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn1 nor_mid ref vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 hold_raw armed_n nor_mid vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ref's pull-down is wide, so the falling hold that starts the chain is quick and moves
* little over the corners
xnn1 hold_raw ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn2 hold_raw armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xph hold_n hold_raw vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnh hold_n hold_raw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the tspc stages' resets
xpb hold hold_n vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw nbias en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the nfet alone stalls near 0.76 V at ss and -40 C, short of the bias, so a low-vt
* pfet beside it passes the rest (about 7 kohm at 0.9 V there)
xswp nbias enb tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff tail_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcf tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* clock coupling, as in the CML divider so the Q pre-amplifier sees the I one's load
xrtop vdd clock_cm vss sky130_fd_pr__res_high_po_0p35 l=22
xrbot clock_cm bias_foot vss sky130_fd_pr__res_high_po_0p35 l=36
xfoot bias_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp clk ck sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn clkb ckb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrcp clock_cm ck vss sky130_fd_pr__res_high_po_0p35 l=30
xrcn clock_cm ckb vss sky130_fd_pr__res_high_po_0p35 l=30

* master, transparent while clk is high; the cmos hold steers it fully, so its pair is small
xtm tail_m tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xcm1 track_m ck tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xcm2 hold_m ckb tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xdm1 master_n hold_raw track_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm2 master_p hold_n track_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhm1 master_n master_p hold_m vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xhm2 master_p master_n hold_m vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xrm1 vdd master_p vss sky130_fd_pr__res_high_po_2p85 l=8
xrm2 vdd master_n vss sky130_fd_pr__res_high_po_2p85 l=8

* slave, transparent while clk is low
xts tail_s tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xcs1 track_s ckb tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xcs2 hold_s ck tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xds1 slave_n master_p track_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xds2 slave_p master_n track_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xhs1 slave_n slave_p hold_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xhs2 slave_p slave_n hold_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xrs1 vdd slave_p vss sky130_fd_pr__res_high_po_2p85 l=8
xrs2 vdd slave_n vss sky130_fd_pr__res_high_po_2p85 l=8

* a third latch, transparent while clk is high, gives a near miss another half cycle to
* settle and puts the fall of rstp in the early clock-high phase of the I divider
xto tail_o tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xco1 track_o ck tail_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xco2 hold_o ckb tail_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xdo1 rstn slave_p track_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xdo2 rstp slave_n track_o vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xho1 rstn rstp hold_o vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xho2 rstp rstn hold_o vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xro1 vdd rstp vss sky130_fd_pr__res_high_po_2p85 l=8
xro2 vdd rstn vss sky130_fd_pr__res_high_po_2p85 l=8

cwm1 master_p vss 3f
cwm2 master_n vss 3f
cws1 slave_p vss 3f
cws2 slave_n vss 3f
cwc1 ck vss 2f
cwc2 ckb vss 2f
.ends
