.subckt bank p n band0 band1 band2 band3 vdd vss

* bit 0, about 0.8% in frequency, so that the band search's span of one step and one
* count stays on the varactor's steep part at every corner
xc0p p a0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
xc0n n b0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
* single-finger w=6 units, as w=3 fingers fail the ff model at -40 C;
* about 50 ohm on for a branch q near 25 at the lsb
xs0_0 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs0_1 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* plates held at vdd when off, at vss when on, through 50 kohm
xr0a a0 off0 vss sky130_fd_pr__res_high_po_0p35 l=10
xr0b b0 off0 vss sky130_fd_pr__res_high_po_0p35 l=10
xi0p off0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n off0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 1
xc1p p a1 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=8.55
xc1n n b1 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=8.55
xs1_0 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_1 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_2 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1_3 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1a a1 off1 vss sky130_fd_pr__res_high_po_0p35 l=10
xr1b b1 off1 vss sky130_fd_pr__res_high_po_0p35 l=10
xi1p off1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n off1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 2
xc2p p a2 sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55
xc2n n b2 sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55
xs2_0 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_1 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_2 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_3 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_4 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_5 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_6 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2_7 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr2a a2 off2 vss sky130_fd_pr__res_high_po_0p35 l=10
xr2b b2 off2 vss sky130_fd_pr__res_high_po_0p35 l=10
xi2p off2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n off2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 3
xc3p p a3 sky130_fd_pr__cap_mim_m3_1 w=8.55 l=17.10
xc3n n b3 sky130_fd_pr__cap_mim_m3_1 w=8.55 l=17.10
xs3_0 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_1 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_2 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_3 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_4 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_5 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_6 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_7 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_8 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_9 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_10 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_11 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_12 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_13 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_14 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs3_15 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr3a a3 off3 vss sky130_fd_pr__res_high_po_0p35 l=10
xr3b b3 off3 vss sky130_fd_pr__res_high_po_0p35 l=10
xi3p off3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n off3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fixed part, about 1% in frequency, that puts the smaller bank's range back about 4 GHz;
* built as a bit that is always on, so both tank nodes see the same plates
xcfp p f sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xcfn n f sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
xrf f vss vss sky130_fd_pr__res_high_po_0p35 l=10
.ends bank
