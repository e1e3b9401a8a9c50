.subckt pfd ref div clr up upb dn dnb win vdd vss

* phase flip-flops
xffu ref vdd rstn vss vss vdd vdd qu sky130_fd_sc_hd__dfrtp_1
xffd div vdd rstn vss vss vdd vdd qd sky130_fd_sc_hd__dfrtp_1

* reset path, its delay sets the in-lock pulse
xboth qu qd vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xrdly both vss vss vdd vdd bothd sky130_fd_sc_hd__dlygate4sd2_1
xrst bothd clr vss vss vdd vdd rstn sky130_fd_sc_hd__nor2_1

* up drivers, a pass gate in place of the first inverter for upb
* Cross-coupled nor gates let either pfet switch's gate rise only once the other
* is low, so the pair makes before it breaks and crosses low enough for both
* switches to conduct at the crossing, even with vctrl at 0.4 V.
xiu1 qu vss vss vdd vdd qub sky130_fd_sc_hd__inv_2
* qud starts up and qdd ends dn, so their lengths (0.2 and 0.15) centre the
* static phase offset
xpu1 qu vdd qud vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu2 qu vss qud vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.2 ad=0.37 as=0.37 pd=3.1 ps=3.1
xun1 upb qud vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xun2 upb up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xup1 um1 qud vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xup2 upb up um1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xun3 up qub vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xun4 up upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xup3 um2 qub vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32
xup4 up upb um2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=4.16 ps=8.32

* dn drivers, cross-coupled nand gates, so either nfet switch's gate falls only
* once the other is high
xid1 qd vss vss vdd vdd qdb sky130_fd_sc_hd__inv_2
xpd1 qd vdd qdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 qd vss qdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xdp1 dn qdb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xdp2 dn dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xdn1 dm1 qdb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xdn2 dn dnb dm1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xdp3 dnb qdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xdp4 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.3
xdn3 dm2 qdd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xdn4 dnb dn dm2 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* net error pulse filter
xerr qub qdb vss vss vdd vdd err sky130_fd_sc_hd__xor2_1
xedly err vss vss vdd vdd errd sky130_fd_sc_hd__dlygate4sd3_1
xwide err errd vss vss vdd vdd wide sky130_fd_sc_hd__and2_1
xseen wide vdd seenrstn vss vss vdd vdd seen sky130_fd_sc_hd__dfrtp_1

* capture on the falling reference edge, then clear the flag
xrefb ref vss vss vdd vdd refb sky130_fd_sc_hd__inv_1
xrefd ref vss vss vdd vdd refd sky130_fd_sc_hd__dlygate4sd1_1
xclrp refb refd vss vss vdd vdd clrpulse sky130_fd_sc_hd__and2_1
xclrs clrpulse clr vss vss vdd vdd seenrstn sky130_fd_sc_hd__nor2_1
xclrn clr vss vss vdd vdd clrn sky130_fd_sc_hd__inv_1
xwin refb seen clrn vss vss vdd vdd win sky130_fd_sc_hd__dfrtp_1

* div input carries the same load as ref
xdivb div vss vss vdd vdd divb sky130_fd_sc_hd__inv_1
xdivd div vss vss vdd vdd divd sky130_fd_sc_hd__dlygate4sd1_1
.ends
