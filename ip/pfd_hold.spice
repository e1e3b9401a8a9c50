.subckt pfd_hold ref div clr hold up upb dn dnb win pump_hold vdd vss
xpfd ref div clr up upb dn dnb win vdd vss pfd

* net dn pulse, dn high with up low
xalone up dnb vss vss vdd vdd alone sky130_fd_sc_hd__nor2_1
* the same gate on the other pair, so that up, upb, dn and dnb each keep equal loads
xmatch dn upb vss vss vdd vdd up_alone sky130_fd_sc_hd__nor2_1

* A net dn pulse that outlasts the delay cell means that the divided edge found no
* reference, so the pump is held until up rises or the logic's clr clears the pfd.
xwait alone vss vss vdd vdd alone_late sky130_fd_sc_hd__dlygate4sd3_1
xlong alone alone_late vss vss vdd vdd long sky130_fd_sc_hd__and2_1

* pump hold, the logic's or the fast one
xany hold long vss vss vdd vdd pump_holdn sky130_fd_sc_hd__nor2_1
xdrive pump_holdn vss vss vdd vdd pump_hold sky130_fd_sc_hd__inv_4
.ends
