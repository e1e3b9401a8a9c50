.subckt pump up upb dn dnb hold tie vset vctrl gp vdd vss

* control inverters
xhb hold vss vss vdd vdd holdb sky130_fd_sc_hd__inv_1
xtb tie vss vss vdd vdd tieb sky130_fd_sc_hd__inv_1

* amplifier tails from a resistor string, about 1 uA, but 0.1 uA at ss and -40 C
xmbp pbt pbt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb pbt nbt vss sky130_fd_pr__res_high_po_0p35 l=40
xmbn nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, half the supply across rref
* Rref is the filter's resistor type, so icp*r follows only the supply.
xrd1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=40
xrd2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=40
xma1 ga nr ta vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 gp vref ta vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 gp ga vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5 ta nbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmref nr gp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xrref nr vss vss sky130_fd_pr__res_high_po_1p41 l=118

* second tail for the reference amplifier, a tenth of the reference mirrored back,
* because the string's tail alone slewed gp for 20 us at ss and -40 C
xmt nt gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma6 ta nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* kick pulls gp down from the supply while the sense pfet, a fifth of the reference,
* carries less than the nfet chain, and lets go at a fifth to two fifths of the final
* current. The chain's gates sit on vdd, which keeps it within 1.0 to 3.1 uA over the
* corners. It must stay well under the sense current in lock: one l=8 device (6.7 uA at
* ss and -40 C) held the reference 12% high. One l=20 device broke the zero-supply
* operating point at -40 C, so the chain is four l=8 devices.
xks ks gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkn1 ks vdd k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn2 k1 vdd k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn3 k2 vdd k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn4 k3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xki1 kick ks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xki2 kick ks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkick gp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sources, ten times the reference
xmup ps gp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=40 ad=58 as=61 pd=419 ps=440
xmdn ns nd vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=46.4 as=49.3 pd=338 ps=359

* replica, an eighth of the sources and switches, its middle held at vctrl
* Whole 10 um fingers on both sides keep the two ratios exactly equal.
xrup rp gp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48
xrsu rm vss rp rp sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrsd rm vdd rn rn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn rn nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

* replica amplifier, n and p pairs for a rail-to-rail input
* Each pair's two drain currents are summed across into the other pair's diodes, so
* nd gets the sum of both pairs' outputs and neither pair's drain sits at nd.
xan1 ana rm ant vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan2 anb vctrl ant vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan5 ant nbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaa ana ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xab anb anb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap1 apc rm apt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xap2 apd vctrl apt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xap5 apt pbt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xac apc apc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xad apd apd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xabc apc anb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xada ana apd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaop nd ana vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaon nd apc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor across the replica's dn source, splitting the nd and rm poles
xcc nd rm sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* steering switches
* The pfet switches sit in their own well on ps, to keep their drop low at the top of the range.
xsu1 out upb ps ps sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xsu2 dummy up ps ps sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
* The nfet switches are low-Vt in their own p-well on ns, so they still conduct well
* with the output at 1.3 V, and their 1 um fingers repeat the replica's switch.
xsd1 out dn ns ns sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=12.64 ps=15.8
xsd2 dummy dnb ns ns sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=12.64 ps=15.8

* gate loads so dn and dnb see the same load as up and upb
xld1 vss dn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32
xld2 vss dnb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32

* hold opens the output
* The sources keep running through hold, so the current is there at once on release.
xho1 out holdb vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xho2 out hold vctrl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

* dummy buffer: n and p pairs in parallel for a rail-to-rail input, folded into one
* cascoded output. In a simple mirror-loaded pair the output sits at vctrl while the
* mirror's diode stays a Vgs from its rail, and with two such pairs sharing the output
* the weaker pair's imbalance at each end of the range pulled the dummy from +3 mV at
* 0.4 V to -7.4 mV at 1.3 V (tt). Folded, both pairs' drains and both mirror branches
* sit at nodes that the cascodes hold still, so the offset stays within -2.0 to
* +0.4 mV over 0.4 to 1.3 V at tt, slow and fast (.op of the pump).
* The closed loop's output resistance is 4 kohm at 0.4 V (p pair alone) and 1.8 kohm at
* mid range (tt), the same as the mirror-loaded buffer of the same pairs.
xbn1 fa vctrl bnt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xbn2 fb dummy bnt vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* 40 to 55 uA
xbn5 bnt nbt vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xbp1 fc vctrl bpt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
xbp2 fd dummy bpt vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
* 18 to 33 uA with vctrl at 0.4 V, less as vctrl rises and the p pair runs out of headroom
xbp5 bpt pbt vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
* folding sources, 29 uA (fast) to 64 uA (slow) each, above half the n pair's tail of
* 40 to 55 uA so that neither cascode branch starves near balance; with 256 um (23 uA at
* fast) the closed loop peaked by 20% at 25 MHz with vctrl at 1.3 V; l=2 for their
* output resistance with only 0.15 to 0.22 V across them
xbt1 fa pbt vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=20 ad=46.4 as=51.04 pd=331.6 ps=364.8
xbt2 fb pbt vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=20 ad=46.4 as=51.04 pd=331.6 ps=364.8
* cascodes, low-Vt and wide so that they need little of the headroom: the output reaches
* 1.3 V with vdd at 1.71 V and falls to 0.4 V with 0.2 V under the bottom cascode
xbc1 bm bcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=132.64 ps=165.8
xbc2 dummy bcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=8 ad=18.56 as=23.2 pd=132.64 ps=165.8
xbc3 bm bcn fc vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48
xbc4 dummy bcn fd vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=4 ad=9.28 as=13.92 pd=66.32 ps=99.48
* bottom mirror, its gates on the diode side's output (a wide-swing cascode mirror);
* 48 um carries up to 77 uA at slow with 0.18 V across it
xbm1 fc bm vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=51.48 ps=68.64
xbm2 fd bm vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=6 ad=6.96 as=9.28 pd=51.48 ps=68.64
* cascode gates: 1.5 to 2.4 uA into a long nfet diode puts fc and fd at 0.17 to 0.22 V,
* and 2.5 to 3.1 uA into a low-Vt pfet diode puts fa and fb 0.15 to 0.22 V below the
* supply (tt, slow and fast)
xbb3 bcn bcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb4 bcn pbt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb1 bcp bcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 bcp nbt vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The buffer cannot follow the steering edges, so 5 pF holds the dummy within a
* few mV while up and dn switch a few ps apart. With 0.8 pF it moved by 23 mV and
* the switches' split, and so the offset, moved with vctrl.
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* tie joins vctrl to the store's vset for the band search, park and loss of reference
* Low-Vt, so the gate stays under 1.3 kohm over 0.35 to 1.35 V at every corner, against
* the store string's 7 to 11 kohm.
xtt1 vset tie vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtt2 vset tieb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
