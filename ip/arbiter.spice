.subckt arbiter ref div late vdd vss

* mutual exclusion latch, cross-coupled nand gates
* The input nfets are low-vt, so each side trips 55 to 100 mV below vdd/2, which offsets
* most of the overdrive that the latch needs to decide. The decision still follows the
* divided edge's rate at tt and slow, by about -0.06 and -0.1 ps a ps of 30-70% rise.
* The input nfet sits at the rail under a feedback nfet, so the feedback device's drop
* hardly moves the trip point.
xpr ore ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
xpfr ore odi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xnfr ore odi sr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnr sr ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
xpd odi div vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
xpfd odi ore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
* The div side's feedback nfet is wider, which moves the offset by 1.3 to 2 ps and
* centres it over the corners with the top's edges.
xnfd odi ore sd vss sky130_fd_pr__nfet_01v8 w=1.42 l=0.15
xnd sd div vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35

* metastability filter, minimum devices to load the latch lightly
* Each grant rises only once its side leads the other by a pfet threshold.
xgrp gr ore odi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xgrn gr ore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xgdp gd odi ore vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xgdn gd odi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* capture three delay cells after the first grant
* The capture clock starts from the grants, not from the pins, so the pins carry the
* latch alone, and late follows 1.3 to 2 ns after the first edge. The second nor gate
* gives gr and gd the same loads.
xany gr gd vss vss vdd vdd anyn sky130_fd_sc_hd__nor2_1
xmatch gd gr vss vss vdd vdd matchn sky130_fd_sc_hd__nor2_1
xcd1 anyn vss vss vdd vdd cd1 sky130_fd_sc_hd__dlygate4sd3_1
xcd2 cd1 vss vss vdd vdd cd2 sky130_fd_sc_hd__dlygate4sd3_1
xcd3 cd2 vss vss vdd vdd cd3 sky130_fd_sc_hd__dlygate4sd3_1
xcapture cd3 vss vss vdd vdd capture sky130_fd_sc_hd__inv_1
xlate capture gr vdd vss vss vdd vdd late sky130_fd_sc_hd__dfrtp_1
xearly capture gd vdd vss vss vdd vdd early sky130_fd_sc_hd__dfrtp_1
.ends
