.subckt qbuf inp inn outp outn en nbias vdd vss
* enable
xi1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 nbias en nbl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 nbias enb nbl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 nbl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage, 500 uA
* The tank holds the gates at about 0.9 V, so the pair is low-vt and short
* to leave the tail in saturation. 8 um2 a side for low skew.
xm1 an inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm2 ap inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3 s1 nbl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
* Loads in both stages are wide because the contact heads' mismatch falls only
* with width, and narrow loads set most of the skew.
xr1 vdd an vss sky130_fd_pr__res_high_po_2p85 l=12.4
xr2 vdd ap vss sky130_fd_pr__res_high_po_2p85 l=12.4

* output stage, 1.7 mA into the spine
* pair of 4.8 um2, as its offset is read on the slower first-stage edge
xm4 outn ap s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm5 outp an s2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xm6 s2 nbl vss vss sky130_fd_pr__nfet_01v8 w=136 l=0.5 nf=34 ad=19.72 as=20.88 pd=145.9 ps=154.4
xr3 vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5.8
xr4 vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5.8

* offset servo
* The output's mean differential is amplified by a large pair and returned as a
* current into the first-stage loads, so the pairs' offsets no longer move the
* rising and falling crossings apart. A single large pair into the loads gave a
* loop gain near 1 within the loads' headroom, hence the two stages.
* filter, about 14 MHz with the sensing gates; 10 kohm a side
xf1 outp fp vss sky130_fd_pr__res_high_po_0p69 l=20
xf2 outn fn vss sky130_fd_pr__res_high_po_0p69 l=20
* across the pair, not to vss, so its common mode follows the output at en
xc1 fp fn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* sensing pair, 200 um2 a side, 0.34 mV sigma read straight as output mean
xa1 da fp sa vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xa2 db fn sa vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xa3 sa nbl vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 4.5 kohm for a gain near 9; low enough to keep its pole above the loop's crossover
xa4 vdd da vss sky130_fd_pr__res_high_po_2p85 l=38
xa5 vdd db vss sky130_fd_pr__res_high_po_2p85 l=38
* injection pair, 100 uA; its offset is divided by the sensing gain
xb1 cp db sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xb2 cn da sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xb3 sb nbl vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* cascodes keep the injection pair's drains off the first-stage loads
xb4 ap vdd cp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 an vdd cn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
