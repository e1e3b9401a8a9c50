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
* 250 ohm units, 28 kohm in all, draw 64 uA at tt.
xr0 bot s1 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr1 s1 s2 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr2 s2 s3 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr3 s3 s4 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr4 s4 s5 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr5 s5 s6 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr6 s6 s7 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr7 s7 s8 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr8 s8 s9 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr9 s9 s10 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr10 s10 s11 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr11 s11 s12 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr12 s12 s13 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr13 s13 s14 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr14 s14 s15 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr15 s15 s16 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr16 s16 s17 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr17 s17 s18 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr18 s18 s19 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr19 s19 s20 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr20 s20 s21 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr21 s21 t0 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr22 t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr23 t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr24 t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr25 t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr26 t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr27 t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr28 t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr29 t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr30 t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr31 t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr32 t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr33 t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr34 t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr35 t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr36 t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr37 t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr38 t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr39 t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr40 t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr41 t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr42 t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr43 t21 t22 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr44 t22 t23 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr45 t23 t24 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr46 t24 t25 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr47 t25 t26 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr48 t26 t27 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr49 t27 t28 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr50 t28 t29 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr51 t29 t30 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr52 t30 t31 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr53 t31 t32 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr54 t32 t33 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr55 t33 t34 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr56 t34 t35 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr57 t35 t36 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr58 t36 t37 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr59 t37 t38 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr60 t38 t39 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr61 t39 t40 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr62 t40 t41 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr63 t41 t42 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr64 t42 t43 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr65 t43 t44 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr66 t44 t45 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr67 t45 t46 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr68 t46 t47 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr69 t47 t48 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr70 t48 t49 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr71 t49 t50 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr72 t50 t51 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr73 t51 t52 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr74 t52 t53 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr75 t53 t54 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr76 t54 t55 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr77 t55 t56 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr78 t56 t57 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr79 t57 t58 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr80 t58 t59 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr81 t59 t60 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr82 t60 t61 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr83 t61 t62 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr84 t62 t63 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr85 t63 u1 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr86 u1 u2 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr87 u2 u3 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr88 u3 u4 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr89 u4 u5 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr90 u5 u6 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr91 u6 u7 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr92 u7 u8 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr93 u8 u9 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr94 u9 u10 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr95 u10 u11 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr96 u11 u12 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr97 u12 u13 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr98 u13 u14 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr99 u14 u15 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr100 u15 u16 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr101 u16 u17 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr102 u17 u18 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr103 u18 u19 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr104 u19 u20 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr105 u20 u21 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr106 u21 u22 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr107 u22 u23 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr108 u23 u24 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr109 u24 u25 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr110 u25 u26 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr111 u26 u27 vss sky130_fd_pr__res_high_po_5p73 l=3.1
xr112 u27 top vss sky130_fd_pr__res_high_po_5p73 l=3.1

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
xpb pb vset pt vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpt pt nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xla vdd pa vss sky130_fd_pr__res_high_po_0p35 l=60
xlb vdd pb vss sky130_fd_pr__res_high_po_0p35 l=60

* clock buffer
xk1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xk2 clkb vss vss vdd vdd ck sky130_fd_sc_hd__inv_2

* latch, on falls when vctrl > vset (pa below pb)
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
