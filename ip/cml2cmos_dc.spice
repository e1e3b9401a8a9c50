.subckt cml2cmos_dc inp inn out en nbias vdd vss
* dc coupled, so a divider held still in reset leaves the output still too

* enable
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw nbias en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the nfet alone stalls near 0.76 V at ss and -40 C, short of the bias, so a low-vt
* pfet beside it passes the rest (about 7 kohm at 0.9 V there)
xswp nbias enb tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff tail_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcf tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* 0.25 mA pair into a mirror; the cml swing of 0.55 V steers it fully
xtail tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=2.9 as=3.48 pd=21.5 ps=25.8
xin1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xin2 stage inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xpm1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
xpm2 stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3

* restore and drive
xp1 stage_n stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 stage_n stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out stage_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2 out stage_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
