.subckt div2_cml_rst clk clkb rstp rstn outp outn en nbias vdd vss
* the CML divide-by-2 with a reset pair that holds the master at 0 while the clock runs, so the slave
* reads 0 too; after rstp falls the output first rises at the end of the first whole
* clock-high phase. rstp must fall while clk is low or early in a clock-high phase.

* enable
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw nbias en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the nfet alone stalls near 0.76 V at ss and -40 C, short of the bias, so a low-vt
* pfet beside it passes the rest (about 7 kohm at 0.9 V there)
xswp nbias enb tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff tail_gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcf tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* clock coupling
xrtop vdd clock_cm vss sky130_fd_pr__res_high_po_0p35 l=22
xrbot clock_cm bias_foot vss sky130_fd_pr__res_high_po_0p35 l=36
xfoot bias_foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp clk ck sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn clkb ckb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrcp clock_cm ck vss sky130_fd_pr__res_high_po_0p35 l=30
xrcn clock_cm ckb vss sky130_fd_pr__res_high_po_0p35 l=30

* master, transparent while clk is high
xtm tail_m tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xcm1 track_m ck tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xcm2 hold_m ckb tail_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xdm1 master_n outn track_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xdm2 master_p outp track_m vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xhm1 master_n master_p hold_m vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xhm2 master_p master_n hold_m vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xrm1 vdd master_p vss sky130_fd_pr__res_high_po_2p85 l=8
xrm2 vdd master_n vss sky130_fd_pr__res_high_po_2p85 l=8

* reset, 0.8 mA: more than the latch's 0.5 mA, so it wins in the hold phase too
xtr reset_m tail_gate vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=11.1 pd=68.6 ps=82.4
xr_on master_p rstp reset_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xr_off vdd rstn reset_m vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* matching drain on master_n, always off
xr_match master_n vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* slave, transparent while clk is low
xts tail_s tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5
xcs1 track_s ckb tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xcs2 hold_s ck tail_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xds1 outn master_p track_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xds2 outp master_n track_s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7
xhs1 outn outp hold_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xhs2 outp outn hold_s vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xrs1 vdd outp vss sky130_fd_pr__res_high_po_2p85 l=8
xrs2 vdd outn vss sky130_fd_pr__res_high_po_2p85 l=8

cwm1 master_p vss 3f
cwm2 master_n vss 3f
cws1 outp vss 3f
cws2 outn vss 3f
cwc1 ck vss 2f
cwc2 ckb vss 2f
.ends
