.subckt vstore code0 code1 code2 code3 code4 code5 vset vctrl clk cmp en vdd vss

* enable
xen en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* string switches, about 40 ohm (n) and 80 ohm (p) against 250 ohm units, which moves
* code 0 up by 1 mV and code 63 down by 3 mV (tt)
xsp top enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsn bot en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* string of 113 equal units: 22 below code 0, 63 steps, 28 above code 63
* The levels are a fraction of the supply, vdd * (22 + code) / 113, because the IP has no
* reference. The store only compares vctrl with its own codes, so the supply's 5%
* tolerance moves each level by 5% (43 mV at mid range) and costs nothing else.
* Each unit is two equal halves, and the midpoint below tap k (h0 to h63) is the
* comparator's reference for code k, half a step below vset, so that conversion and
* tracking hold the code nearest vctrl. Only the ratio of equal halves sets it.
* Halves of 0.91 um keep the unit at the old 3.1 um unit's 250 ohm (the contact heads are
* about 59 ohm of each half), 28 kohm in all, 64 uA at tt.
xr0a bot m0 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr0b m0 s1 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr1a s1 m1 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr1b m1 s2 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr2a s2 m2 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr2b m2 s3 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr3a s3 m3 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr3b m3 s4 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr4a s4 m4 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr4b m4 s5 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr5a s5 m5 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr5b m5 s6 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr6a s6 m6 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr6b m6 s7 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr7a s7 m7 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr7b m7 s8 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr8a s8 m8 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr8b m8 s9 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr9a s9 m9 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr9b m9 s10 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr10a s10 m10 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr10b m10 s11 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr11a s11 m11 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr11b m11 s12 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr12a s12 m12 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr12b m12 s13 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr13a s13 m13 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr13b m13 s14 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr14a s14 m14 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr14b m14 s15 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr15a s15 m15 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr15b m15 s16 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr16a s16 m16 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr16b m16 s17 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr17a s17 m17 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr17b m17 s18 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr18a s18 m18 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr18b m18 s19 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr19a s19 m19 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr19b m19 s20 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr20a s20 m20 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr20b m20 s21 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr21a s21 h0 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr21b h0 t0 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr22a t0 h1 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr22b h1 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr23a t1 h2 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr23b h2 t2 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr24a t2 h3 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr24b h3 t3 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr25a t3 h4 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr25b h4 t4 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr26a t4 h5 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr26b h5 t5 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr27a t5 h6 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr27b h6 t6 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr28a t6 h7 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr28b h7 t7 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr29a t7 h8 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr29b h8 t8 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr30a t8 h9 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr30b h9 t9 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr31a t9 h10 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr31b h10 t10 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr32a t10 h11 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr32b h11 t11 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr33a t11 h12 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr33b h12 t12 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr34a t12 h13 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr34b h13 t13 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr35a t13 h14 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr35b h14 t14 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr36a t14 h15 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr36b h15 t15 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr37a t15 h16 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr37b h16 t16 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr38a t16 h17 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr38b h17 t17 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr39a t17 h18 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr39b h18 t18 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr40a t18 h19 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr40b h19 t19 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr41a t19 h20 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr41b h20 t20 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr42a t20 h21 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr42b h21 t21 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr43a t21 h22 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr43b h22 t22 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr44a t22 h23 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr44b h23 t23 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr45a t23 h24 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr45b h24 t24 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr46a t24 h25 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr46b h25 t25 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr47a t25 h26 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr47b h26 t26 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr48a t26 h27 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr48b h27 t27 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr49a t27 h28 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr49b h28 t28 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr50a t28 h29 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr50b h29 t29 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr51a t29 h30 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr51b h30 t30 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr52a t30 h31 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr52b h31 t31 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr53a t31 h32 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr53b h32 t32 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr54a t32 h33 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr54b h33 t33 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr55a t33 h34 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr55b h34 t34 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr56a t34 h35 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr56b h35 t35 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr57a t35 h36 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr57b h36 t36 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr58a t36 h37 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr58b h37 t37 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr59a t37 h38 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr59b h38 t38 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr60a t38 h39 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr60b h39 t39 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr61a t39 h40 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr61b h40 t40 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr62a t40 h41 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr62b h41 t41 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr63a t41 h42 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr63b h42 t42 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr64a t42 h43 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr64b h43 t43 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr65a t43 h44 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr65b h44 t44 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr66a t44 h45 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr66b h45 t45 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr67a t45 h46 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr67b h46 t46 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr68a t46 h47 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr68b h47 t47 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr69a t47 h48 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr69b h48 t48 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr70a t48 h49 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr70b h49 t49 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr71a t49 h50 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr71b h50 t50 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr72a t50 h51 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr72b h51 t51 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr73a t51 h52 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr73b h52 t52 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr74a t52 h53 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr74b h53 t53 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr75a t53 h54 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr75b h54 t54 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr76a t54 h55 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr76b h55 t55 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr77a t55 h56 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr77b h56 t56 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr78a t56 h57 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr78b h57 t57 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr79a t57 h58 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr79b h58 t58 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr80a t58 h59 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr80b h59 t59 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr81a t59 h60 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr81b h60 t60 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr82a t60 h61 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr82b h61 t61 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr83a t61 h62 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr83b h62 t62 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr84a t62 h63 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr84b h63 t63 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr85a t63 m85 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr85b m85 u1 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr86a u1 m86 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr86b m86 u2 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr87a u2 m87 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr87b m87 u3 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr88a u3 m88 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr88b m88 u4 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr89a u4 m89 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr89b m89 u5 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr90a u5 m90 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr90b m90 u6 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr91a u6 m91 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr91b m91 u7 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr92a u7 m92 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr92b m92 u8 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr93a u8 m93 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr93b m93 u9 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr94a u9 m94 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr94b m94 u10 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr95a u10 m95 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr95b m95 u11 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr96a u11 m96 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr96b m96 u12 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr97a u12 m97 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr97b m97 u13 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr98a u13 m98 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr98b m98 u14 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr99a u14 m99 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr99b m99 u15 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr100a u15 m100 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr100b m100 u16 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr101a u16 m101 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr101b m101 u17 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr102a u17 m102 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr102b m102 u18 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr103a u18 m103 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr103b m103 u19 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr104a u19 m104 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr104b m104 u20 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr105a u20 m105 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr105b m105 u21 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr106a u21 m106 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr106b m106 u22 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr107a u22 m107 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr107b m107 u23 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr108a u23 m108 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr108b m108 u24 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr109a u24 m109 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr109b m109 u25 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr110a u25 m110 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr110b m110 u26 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr111a u26 m111 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr111b m111 u27 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr112a u27 m112 vss sky130_fd_pr__res_high_po_5p73 l=0.91
xr112b m112 top vss sky130_fd_pr__res_high_po_5p73 l=0.91

* one-hot decoders, fine from code[2:0] and coarse from code[5:3]
xci0 code0 vss vss vdd vdd codeb0 sky130_fd_sc_hd__inv_1
xci1 code1 vss vss vdd vdd codeb1 sky130_fd_sc_hd__inv_1
xci2 code2 vss vss vdd vdd codeb2 sky130_fd_sc_hd__inv_1
xci3 code3 vss vss vdd vdd codeb3 sky130_fd_sc_hd__inv_1
xci4 code4 vss vss vdd vdd codeb4 sky130_fd_sc_hd__inv_1
xci5 code5 vss vss vdd vdd codeb5 sky130_fd_sc_hd__inv_1
xf0 code0 code1 code2 vss vss vdd vdd f0 sky130_fd_sc_hd__nor3_1
xfb0 f0 vss vss vdd vdd fb0 sky130_fd_sc_hd__inv_1
xf1 codeb0 code1 code2 vss vss vdd vdd f1 sky130_fd_sc_hd__nor3_1
xfb1 f1 vss vss vdd vdd fb1 sky130_fd_sc_hd__inv_1
xf2 code0 codeb1 code2 vss vss vdd vdd f2 sky130_fd_sc_hd__nor3_1
xfb2 f2 vss vss vdd vdd fb2 sky130_fd_sc_hd__inv_1
xf3 codeb0 codeb1 code2 vss vss vdd vdd f3 sky130_fd_sc_hd__nor3_1
xfb3 f3 vss vss vdd vdd fb3 sky130_fd_sc_hd__inv_1
xf4 code0 code1 codeb2 vss vss vdd vdd f4 sky130_fd_sc_hd__nor3_1
xfb4 f4 vss vss vdd vdd fb4 sky130_fd_sc_hd__inv_1
xf5 codeb0 code1 codeb2 vss vss vdd vdd f5 sky130_fd_sc_hd__nor3_1
xfb5 f5 vss vss vdd vdd fb5 sky130_fd_sc_hd__inv_1
xf6 code0 codeb1 codeb2 vss vss vdd vdd f6 sky130_fd_sc_hd__nor3_1
xfb6 f6 vss vss vdd vdd fb6 sky130_fd_sc_hd__inv_1
xf7 codeb0 codeb1 codeb2 vss vss vdd vdd f7 sky130_fd_sc_hd__nor3_1
xfb7 f7 vss vss vdd vdd fb7 sky130_fd_sc_hd__inv_1
xg0 code3 code4 code5 vss vss vdd vdd g0 sky130_fd_sc_hd__nor3_1
xgb0 g0 vss vss vdd vdd gb0 sky130_fd_sc_hd__inv_1
xg1 codeb3 code4 code5 vss vss vdd vdd g1 sky130_fd_sc_hd__nor3_1
xgb1 g1 vss vss vdd vdd gb1 sky130_fd_sc_hd__inv_1
xg2 code3 codeb4 code5 vss vss vdd vdd g2 sky130_fd_sc_hd__nor3_1
xgb2 g2 vss vss vdd vdd gb2 sky130_fd_sc_hd__inv_1
xg3 codeb3 codeb4 code5 vss vss vdd vdd g3 sky130_fd_sc_hd__nor3_1
xgb3 g3 vss vss vdd vdd gb3 sky130_fd_sc_hd__inv_1
xg4 code3 code4 codeb5 vss vss vdd vdd g4 sky130_fd_sc_hd__nor3_1
xgb4 g4 vss vss vdd vdd gb4 sky130_fd_sc_hd__inv_1
xg5 codeb3 code4 codeb5 vss vss vdd vdd g5 sky130_fd_sc_hd__nor3_1
xgb5 g5 vss vss vdd vdd gb5 sky130_fd_sc_hd__inv_1
xg6 code3 codeb4 codeb5 vss vss vdd vdd g6 sky130_fd_sc_hd__nor3_1
xgb6 g6 vss vss vdd vdd gb6 sky130_fd_sc_hd__inv_1
xg7 codeb3 codeb4 codeb5 vss vss vdd vdd g7 sky130_fd_sc_hd__nor3_1
xgb7 g7 vss vss vdd vdd gb7 sky130_fd_sc_hd__inv_1

* tap switches onto eight row buses
* Low-Vt both ways because neither device has much drive at mid range. The two
* switches in series add about 1.3 kohm to the string's 7 kohm at mid code (tt).
xtn0 t0 f0 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp0 t0 fb0 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn1 t1 f1 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp1 t1 fb1 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn2 t2 f2 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 t2 fb2 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn3 t3 f3 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 t3 fb3 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn4 t4 f4 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 t4 fb4 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn5 t5 f5 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp5 t5 fb5 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn6 t6 f6 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp6 t6 fb6 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn7 t7 f7 row0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp7 t7 fb7 row0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn8 t8 f0 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp8 t8 fb0 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn9 t9 f1 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp9 t9 fb1 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn10 t10 f2 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp10 t10 fb2 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn11 t11 f3 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp11 t11 fb3 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn12 t12 f4 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp12 t12 fb4 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn13 t13 f5 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp13 t13 fb5 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn14 t14 f6 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp14 t14 fb6 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn15 t15 f7 row1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp15 t15 fb7 row1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn16 t16 f0 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp16 t16 fb0 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn17 t17 f1 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp17 t17 fb1 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn18 t18 f2 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp18 t18 fb2 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn19 t19 f3 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp19 t19 fb3 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn20 t20 f4 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp20 t20 fb4 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn21 t21 f5 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp21 t21 fb5 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn22 t22 f6 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp22 t22 fb6 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn23 t23 f7 row2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp23 t23 fb7 row2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn24 t24 f0 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp24 t24 fb0 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn25 t25 f1 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp25 t25 fb1 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn26 t26 f2 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp26 t26 fb2 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn27 t27 f3 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp27 t27 fb3 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn28 t28 f4 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp28 t28 fb4 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn29 t29 f5 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp29 t29 fb5 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn30 t30 f6 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp30 t30 fb6 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn31 t31 f7 row3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp31 t31 fb7 row3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn32 t32 f0 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp32 t32 fb0 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn33 t33 f1 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp33 t33 fb1 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn34 t34 f2 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp34 t34 fb2 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn35 t35 f3 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp35 t35 fb3 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn36 t36 f4 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp36 t36 fb4 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn37 t37 f5 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp37 t37 fb5 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn38 t38 f6 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp38 t38 fb6 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn39 t39 f7 row4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp39 t39 fb7 row4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn40 t40 f0 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp40 t40 fb0 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn41 t41 f1 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp41 t41 fb1 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn42 t42 f2 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp42 t42 fb2 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn43 t43 f3 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp43 t43 fb3 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn44 t44 f4 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp44 t44 fb4 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn45 t45 f5 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp45 t45 fb5 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn46 t46 f6 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp46 t46 fb6 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn47 t47 f7 row5 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp47 t47 fb7 row5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn48 t48 f0 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp48 t48 fb0 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn49 t49 f1 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp49 t49 fb1 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn50 t50 f2 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp50 t50 fb2 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn51 t51 f3 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp51 t51 fb3 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn52 t52 f4 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp52 t52 fb4 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn53 t53 f5 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp53 t53 fb5 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn54 t54 f6 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp54 t54 fb6 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn55 t55 f7 row6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp55 t55 fb7 row6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn56 t56 f0 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp56 t56 fb0 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn57 t57 f1 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp57 t57 fb1 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn58 t58 f2 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp58 t58 fb2 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn59 t59 f3 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp59 t59 fb3 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn60 t60 f4 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp60 t60 fb4 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn61 t61 f5 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp61 t61 fb5 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn62 t62 f6 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp62 t62 fb6 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn63 t63 f7 row7 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp63 t63 fb7 row7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row switches onto vset, twice the tap switches
xwn0 row0 g0 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp0 row0 gb0 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn1 row1 g1 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp1 row1 gb1 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn2 row2 g2 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp2 row2 gb2 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn3 row3 g3 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp3 row3 gb3 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn4 row4 g4 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp4 row4 gb4 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn5 row5 g5 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp5 row5 gb5 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn6 row6 g6 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp6 row6 gb6 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwn7 row7 g7 vset vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwp7 row7 gb7 vset vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reference taps onto eight rows and vref, near minimum because vref carries only the
* pre-amplifier's gate
* Their capacitance, charged through the string at every code change, slows vset and
* vref. The string's time constant is about 5.6 ns with these (tt) and was 6.5 ns at twice
* the widths, against the 28 ns that the logic allows between a code and its decision.
* Single devices (n below mid range, p above) settle faster still but leave the
* latch's kickback on vref, up to 0.64 mV of offset against 0.15 mV.
xhn0 h0 f0 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp0 h0 fb0 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn1 h1 f1 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp1 h1 fb1 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn2 h2 f2 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 h2 fb2 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn3 h3 f3 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp3 h3 fb3 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn4 h4 f4 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp4 h4 fb4 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn5 h5 f5 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp5 h5 fb5 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn6 h6 f6 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp6 h6 fb6 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn7 h7 f7 hrow0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp7 h7 fb7 hrow0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn8 h8 f0 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp8 h8 fb0 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn9 h9 f1 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp9 h9 fb1 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn10 h10 f2 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp10 h10 fb2 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn11 h11 f3 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp11 h11 fb3 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn12 h12 f4 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp12 h12 fb4 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn13 h13 f5 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp13 h13 fb5 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn14 h14 f6 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp14 h14 fb6 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn15 h15 f7 hrow1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp15 h15 fb7 hrow1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn16 h16 f0 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp16 h16 fb0 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn17 h17 f1 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp17 h17 fb1 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn18 h18 f2 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp18 h18 fb2 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn19 h19 f3 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp19 h19 fb3 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn20 h20 f4 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp20 h20 fb4 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn21 h21 f5 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp21 h21 fb5 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn22 h22 f6 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp22 h22 fb6 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn23 h23 f7 hrow2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp23 h23 fb7 hrow2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn24 h24 f0 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp24 h24 fb0 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn25 h25 f1 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp25 h25 fb1 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn26 h26 f2 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp26 h26 fb2 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn27 h27 f3 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp27 h27 fb3 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn28 h28 f4 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp28 h28 fb4 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn29 h29 f5 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp29 h29 fb5 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn30 h30 f6 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp30 h30 fb6 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn31 h31 f7 hrow3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp31 h31 fb7 hrow3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn32 h32 f0 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp32 h32 fb0 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn33 h33 f1 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp33 h33 fb1 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn34 h34 f2 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp34 h34 fb2 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn35 h35 f3 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp35 h35 fb3 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn36 h36 f4 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp36 h36 fb4 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn37 h37 f5 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp37 h37 fb5 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn38 h38 f6 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp38 h38 fb6 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn39 h39 f7 hrow4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp39 h39 fb7 hrow4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn40 h40 f0 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp40 h40 fb0 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn41 h41 f1 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp41 h41 fb1 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn42 h42 f2 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp42 h42 fb2 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn43 h43 f3 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp43 h43 fb3 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn44 h44 f4 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp44 h44 fb4 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn45 h45 f5 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp45 h45 fb5 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn46 h46 f6 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp46 h46 fb6 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn47 h47 f7 hrow5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp47 h47 fb7 hrow5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn48 h48 f0 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp48 h48 fb0 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn49 h49 f1 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp49 h49 fb1 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn50 h50 f2 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp50 h50 fb2 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn51 h51 f3 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp51 h51 fb3 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn52 h52 f4 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp52 h52 fb4 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn53 h53 f5 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp53 h53 fb5 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn54 h54 f6 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp54 h54 fb6 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn55 h55 f7 hrow6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp55 h55 fb7 hrow6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn56 h56 f0 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp56 h56 fb0 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn57 h57 f1 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp57 h57 fb1 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn58 h58 f2 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp58 h58 fb2 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn59 h59 f3 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp59 h59 fb3 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn60 h60 f4 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp60 h60 fb4 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn61 h61 f5 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp61 h61 fb5 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn62 h62 f6 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp62 h62 fb6 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn63 h63 f7 hrow7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp63 h63 fb7 hrow7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvn0 hrow0 g0 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp0 hrow0 gb0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn1 hrow1 g1 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp1 hrow1 gb1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn2 hrow2 g2 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp2 hrow2 gb2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn3 hrow3 g3 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp3 hrow3 gb3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn4 hrow4 g4 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp4 hrow4 gb4 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn5 hrow5 g5 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp5 hrow5 gb5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn6 hrow6 g6 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp6 hrow6 gb6 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn7 hrow7 g7 vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp7 hrow7 gb7 vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias, 4.4 to 6.8 uA over the corners
xbs bs enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbr bs nb vss sky130_fd_pr__res_high_po_0p35 l=200
xbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbo nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pre-amplifier, gain 2.2 to 3.7, so that the latch's kickback stays off vctrl
* The input pair is native so that its tail keeps headroom with vctrl at 0.35 V,
* and the loads drop only about 0.17 V so that its drains stay clear of 1.35 V with
* vdd at 1.71 V.
xpa pa vctrl pt vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb pb vref pt vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt pt nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla vdd pa vss sky130_fd_pr__res_high_po_0p35 l=60
xlb vdd pb vss sky130_fd_pr__res_high_po_0p35 l=60

* clock buffer
xk1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xk2 clkb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* latch, on falls when vctrl > vref (pa below pb)
* The input pair is small to keep the kickback charge small.
xl0 lt ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1 da pb lt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl2 db pa lt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl3 on op da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 op on db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq3 da ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq4 db ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch holding cmp between clocks, cleared while en is low
* Inverters isolate on and op from the latch, whose input load would otherwise follow
* its state and give the comparator hysteresis. Both gates are nor3 so that the
* two sides load alike.
xi1 on vss vss vdd vdd sn sky130_fd_sc_hd__inv_1
xi2 op vss vss vdd vdd rn sky130_fd_sc_hd__inv_1
xs1 rn qb enb vss vss vdd vdd q sky130_fd_sc_hd__nor3_1
xs2 sn q vss vss vss vdd vdd qb sky130_fd_sc_hd__nor3_1
xo1 qb vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1
.ends
