* caiq_pll: 4.0 GHz quadrature clock pll, every analog block and its wire loads
* wire loads are lumped met2 estimates: a 0.3 um line has 17.5 aF/um2 of area and
* 37.8 aF/um of fringe on each edge in the kit's magic extraction rules, 0.08 fF/um,
* taken as 0.12 fF/um to allow for neighbours; lengths are from the floorplan sketch
.subckt caiq_pll ref_clk div_clk div4_clk win clr hold tie vset div_rst en_bias en
+ band0 band1 band2 band3 trim_sign trim_m0 trim_m1 trim_m2 trim_m3 trim_m4 trim_m5 late vctrl
+ ck_e_i_p ck_e_i_n ck_e_q_p ck_e_q_n ck_w_i_p ck_w_i_n ck_w_q_p ck_w_q_n
+ vdd_vco vdd_pre vdd_cml vdd_buf vdd_cp vdd_bias vccd vdd_lane vss

* bias
xbias en_bias nb_vco nb_pre nb_div nb_buf vdd_bias vss bias

* phase detector, pump, filter
xpfd ref_clk div_clk clr hold up upb dn dnb win pump_hold vccd vss pfd_hold
xpump up upb dn dnb pump_hold tie vset vctrl pump_gp vdd_cp vss pump
xfilter vctrl vss filter

* static phase offset trim: the arbiter on the phase detector's pins, a current into vctrl
xarbiter ref_clk div_clk late vccd vss arbiter
xtrim pump_gp trim_sign trim_m0 trim_m1 trim_m2 trim_m3 trim_m4 trim_m5 pump_hold vctrl vdd_cp vss trim

* oscillator and coils
xqvco ip in qp qn vctrl band0 band1 band2 band3 en nb_vco vdd_vco vss qvco
xcoil_i ip in ct_i vss coil side=1
xcoil_q qp qn ct_q vss coil side=-1

* divider pre-amplifiers; the q one clocks the release, whose clock input matches div_a's
xpre_i ip in pre_i_p pre_i_n en nb_pre vdd_pre vss preamp
xpre_q qp qn pre_q_p pre_q_n en nb_pre vdd_pre vss preamp

* divide by 32, restarted on the reference edge that releases div_rst and retimed at 4 GHz.
* div_b clocks on div_a's rising output, the tspc stages start from 0, 1 and 1 and div_clk
* stands high in reset, so the first rise of div_clk lands on the next reference edge
xrelease ref_clk div_rst pre_q_n pre_q_p div_rst_p div_rst_n div_hold en nb_div vdd_cml vccd vss div_release
xdiv_a pre_i_p pre_i_n div_rst_p div_rst_n d2g_p d2g_n en nb_div vdd_cml vss div2_cml_rst
xdiv_b d2g_n d2g_p div_rst_p div_rst_n d1g_p d1g_n en nb_div vdd_cml vss div2_cml_srst
xconvert d1g_p d1g_n d1g en nb_div vccd vss cml2cmos_dc
xtspc_a d1g div_hold d500m vccd vss div2_tspc
xtspc_b d500m div_hold div4_clk vccd vss div2_tspc_set
xtspc_c div4_clk div_hold div_count vccd vss div2_tspc_set
xretime d1g div_count div_hold div_clk vccd vss dff_tspc

* quadrature buffers
xbuf_e_i ip in ck_e_i_p ck_e_i_n en nb_buf vdd_buf vss qbuf
xbuf_w_i ip in ck_w_i_p ck_w_i_n en nb_buf vdd_buf vss qbuf
xbuf_e_q qp qn ck_e_q_p ck_e_q_n en nb_buf vdd_buf vss qbuf
xbuf_w_q qp qn ck_w_q_p ck_w_q_n en nb_buf vdd_buf vss qbuf

* spines and lane interpolator inputs
xspine_e_i ck_e_i_p ck_e_i_n e_i_1p e_i_1n e_i_2p e_i_2n e_i_3p e_i_3n e_i_4p e_i_4n vss spine
xspine_w_i ck_w_i_p ck_w_i_n w_i_1p w_i_1n w_i_2p w_i_2n w_i_3p w_i_3n w_i_4p w_i_4n vss spine
xspine_e_q ck_e_q_p ck_e_q_n e_q_1p e_q_1n e_q_2p e_q_2n e_q_3p e_q_3n e_q_4p e_q_4n vss spine
xspine_w_q ck_w_q_p ck_w_q_n w_q_1p w_q_1n w_q_2p w_q_2n w_q_3p w_q_3n w_q_4p w_q_4n vss spine
xlane_e_i_1 e_i_1p e_i_1n vdd_lane vss pi_load
xlane_e_i_2 e_i_2p e_i_2n vdd_lane vss pi_load
xlane_e_i_3 e_i_3p e_i_3n vdd_lane vss pi_load
xlane_e_i_4 e_i_4p e_i_4n vdd_lane vss pi_load
xlane_w_i_1 w_i_1p w_i_1n vdd_lane vss pi_load
xlane_w_i_2 w_i_2p w_i_2n vdd_lane vss pi_load
xlane_w_i_3 w_i_3p w_i_3n vdd_lane vss pi_load
xlane_w_i_4 w_i_4p w_i_4n vdd_lane vss pi_load
xlane_e_q_1 e_q_1p e_q_1n vdd_lane vss pi_load
xlane_e_q_2 e_q_2p e_q_2n vdd_lane vss pi_load
xlane_e_q_3 e_q_3p e_q_3n vdd_lane vss pi_load
xlane_e_q_4 e_q_4p e_q_4n vdd_lane vss pi_load
xlane_w_q_1 w_q_1p w_q_1n vdd_lane vss pi_load
xlane_w_q_2 w_q_2p w_q_2n vdd_lane vss pi_load
xlane_w_q_3 w_q_3p w_q_3n vdd_lane vss pi_load
xlane_w_q_4 w_q_4p w_q_4n vdd_lane vss pi_load

* wire loads
* tank to buffers and pre-amplifier, 60 um each side
cw_ip ip vss 7f
cw_in in vss 7f
cw_qp qp vss 7f
cw_qn qn vss 7f
* vctrl from filter to both varactor pairs, 150 um
cw_vctrl vctrl vss 18f
* divided clock to the pfd, 120 um; reference from its pin, 200 um
cw_div div_clk vss 14f
cw_ref ref_clk vss 24f
* pump outputs to the pump, 30 um
cw_up up vss 4f
cw_dn dn vss 4f
cw_pump_hold pump_hold vss 4f
.ends caiq_pll
