.subckt bias en nb_vco nb_pre nb_div nb_buf vdd vss
* The reference has no resistor: the current follows the nfet's specific current
* (mobility, oxide and kT/q), so the resistor corner, which moved a beta multiplier's
* current by 40% at -40 C, no longer reaches the tails.

* enable
xeni1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pair, 16 to 1 near weak inversion, so middle sits about 0.1 V up and follows kT/q
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xm2 pg ng middle vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1

* self-cascode in place of the resistor
* xm4 has twice the W/L of xm3, which puts both near the inversion level where the
* mobility's fall with temperature cancels the rise of kT/q: the current stays within
* 5% from -40 to 125 C at tt; a wider xm4 makes the current fall with temperature
xm3 cascode cascode middle vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 middle cascode vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* mirror, 16 uA a branch
* lvt so that the self-cascode's gate, near 1 V, keeps xp3 saturated at 1.71 V
xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3 cascode pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcpg vdd pg sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* start-up, off once the self-cascode conducts
* The kick pulls pg low and lifts ng at once, because ng carries the gates of the
* 680 um2 pair, and with pg pulled low alone a half-size core took 0.6 us to settle at slow.
xs1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 st cascode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 vdd st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xd1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 cascode enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, each a 50 uA diode
xo1 nb_vco pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=2 nf=4 ad=3.538 as=5.307 pd=25.56 ps=38.34
xn1 nb_vco nb_vco vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz1 nb_vco enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo2 nb_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=2 nf=4 ad=3.538 as=5.307 pd=25.56 ps=38.34
xn2 nb_pre nb_pre vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz2 nb_pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo3 nb_div pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=2 nf=4 ad=3.538 as=5.307 pd=25.56 ps=38.34
xn3 nb_div nb_div vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz3 nb_div enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo4 nb_buf pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24.4 l=2 nf=4 ad=3.538 as=5.307 pd=25.56 ps=38.34
xn4 nb_buf nb_buf vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz4 nb_buf enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
