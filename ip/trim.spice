.subckt trim gp sign m0 m1 m2 m3 m4 m5 hold vctrl vdd vss

* code buffers and their complements
xsb1 sign vss vss vdd vdd signb sky130_fd_sc_hd__inv_1

* the pump's hold sends both sums to their dumps, so a held loop keeps vctrl
* Without it the largest code moves vctrl by about 0.11 mV/ns on the filter, a store
* step in 140 ns, through a lost reference until the logic's own hold comes.
xsk1 sign hold vss vss vdd vdd sink_on sky130_fd_sc_hd__nor2_1
xsk2 sink_on vss vss vdd vdd sink_off sky130_fd_sc_hd__inv_1
xso1 signb hold vss vss vdd vdd source_on sky130_fd_sc_hd__nor2_1
xso2 source_on vss vss vdd vdd source_onb sky130_fd_sc_hd__inv_1
xb0a m0 vss vss vdd vdd b0n sky130_fd_sc_hd__inv_1
xb0b b0n vss vss vdd vdd b0 sky130_fd_sc_hd__inv_1
xb1a m1 vss vss vdd vdd b1n sky130_fd_sc_hd__inv_1
xb1b b1n vss vss vdd vdd b1 sky130_fd_sc_hd__inv_1
xb2a m2 vss vss vdd vdd b2n sky130_fd_sc_hd__inv_1
xb2b b2n vss vss vdd vdd b2 sky130_fd_sc_hd__inv_1
xb3a m3 vss vss vdd vdd b3n sky130_fd_sc_hd__inv_1
xb3b b3n vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1

* m4 and m5 as a thermometer of three equal segments
* A binary MSB of 32 units would be compared with the other 31 at the carry from 31
* to 32. With segments, every carry compares one segment of 16 units with 15 units.
xt1a m4 m5 vss vss vdd vdd t1n sky130_fd_sc_hd__nor2_1
xt1b t1n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_1
xt2a m5 vss vss vdd vdd t2n sky130_fd_sc_hd__inv_1
xt2b t2n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_1
xt3a m4 m5 vss vss vdd vdd t3 sky130_fd_sc_hd__and2_1
xt3b t3 vss vss vdd vdd t3n sky130_fd_sc_hd__inv_1

* bias from the pump's reference
* xpr is a 1 um finger of the pump's reference pfet at its l=1, about 10 fF on gp. Narrow
* fingers carry more than their width's share (1 um carries Icp/198, 4 um Icp/84), and
* the share moves by 1.5% at most over slow and fast, so the step follows Icp.
xpr nb gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Every ratio below is a count of equal fingers, 0.5/12 n and 0.5/6 p, each a device of
* its own (mult and m), because the kit's models give a finger of a multi-finger device
* up to 20% more or less current than a lone finger, by corner. Both lengths keep clear
* of the model bin edge at 8 um. At 0.5/6 the n units run near subthreshold at 40 nA,
* and a carry's step had a sigma of 0.25 to 0.43 units over 20 mismatch samples at tt;
* at 0.5/12 it is 0.15 to 0.25, as for the p units.
* 40 units, so the unit is Icp/7800 at tt (1.02 ps)
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=40 m=40

* the p side's bias, 16 units into 16
* pb carries every p unit's gate, and with 16 units its time constant against the kick
* of the units' drains at a change is about 0.1 us (C/gm).
xnp pb nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16

* sinking units: 1, 2, 4 and 8, then the three segments of 16
xn0 dn0 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn1 dn1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
xn2 dn2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=4 m=4
xn3 dn3 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=8 m=8
xn4 dn4 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xn5 dn5 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xn6 dn6 nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16

* sourcing units, the same counts
xp0 dp0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58
xp1 dp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
xp2 dp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=4 m=4
xp3 dp3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=8 m=8
xp4 dp4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xp5 dp5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xp6 dp6 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16

* steering, each unit group to its sum (sn, sp) or to a dump
* Every unit runs all the time, so a code change only moves switches. An idle n unit
* dumps to vdd and an idle p unit to vss, through a switch that then sits a threshold
* from its gate, so its drain rests inside the control range and little charge moves
* into vctrl when it is steered there. The switches carry 3.3 uA at most, so they are of
* the least size, for the least gate charge.
xsn0 dn0 b0 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn0 dn0 b0n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 dn1 b1 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn1 dn1 b1n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 dn2 b2 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 dn2 b2n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 dn3 b3 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3 dn3 b3n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn4 dn4 t1 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn4 dn4 t1n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn5 dn5 t2 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn5 dn5 t2n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn6 dn6 t3 sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn6 dn6 t3n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xsp0 dp0 b0n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp0 dp0 b0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 dp1 b1n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1 dp1 b1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 dp2 b2n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2 dp2 b2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 dp3 b3n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp3 dp3 b3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp4 dp4 t1n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp4 dp4 t1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp5 dp5 t2n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp5 dp5 t2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp6 dp6 t3n sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp6 dp6 t3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sign: the p sum to vctrl and the n sum to its dump, or the other way round
xon sn sink_on vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xod sn sink_off vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop sp source_onb vctrl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoq sp source_on vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
