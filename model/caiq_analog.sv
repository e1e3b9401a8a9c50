`timescale 1ps/1fs

module caiq_analog (
  input  logic       ref_clk,
  input  logic       en_bias,
  input  logic       en_vco,
  input  logic       hold,
  input  logic       clr,
  input  logic       tie,
  input  logic       store_clk,
  input  logic       div_rst,
  input  logic [3:0] band,
  input  logic [5:0] store_code,
  input  logic       trim_sign,
  input  logic [5:0] trim_mag,
  output logic       div_clk,
  output logic       div4_clk,
  output logic       win,
  output logic       cmp,
  output logic       late
);

  // observation for testbenches
  real vctrl;
  real f_vco;
  real phase_error;
  integer pfd_pairs;

  logic bias_ok, osc_ok, up, dn, fast_hold;
  real vc1, vset, pump_current, trim_current, loop_current, tie_conductance, tie_source, phase, phase_time, first_rise;
  integer tick;

  caiq_bias u_bias (.en_bias, .en_vco, .bias_ok, .osc_ok);

  caiq_pfd u_pfd (.ref_clk, .div_clk, .clr, .up, .dn, .win, .fast_hold, .phase_error, .pairs(pfd_pairs));

  caiq_pump u_pump (.up, .dn, .hold(hold || fast_hold), .tie, .bias_ok, .vctrl, .vset,
                    .current(pump_current), .conductance(tie_conductance), .source(tie_source));

  caiq_arbiter u_arbiter (.ref_clk, .div_clk, .late);

  caiq_trim_current u_trim (.sign(trim_sign), .magnitude(trim_mag), .bias_ok, .held(hold || fast_hold),
                            .current(trim_current));

  always @(pump_current or trim_current) loop_current = pump_current + trim_current;

  caiq_filter u_filter (.current(loop_current), .conductance(tie_conductance), .source(tie_source),
                        .vctrl, .vc1);

  caiq_oscillator u_oscillator (.run(osc_ok), .band, .vctrl, .frequency(f_vco), .phase, .phase_time, .tick);

  caiq_divider u_divider (.div_rst, .frequency(f_vco), .phase, .phase_time, .tick, .div_clk, .div4_clk, .first_rise);

  caiq_store u_store (.code(store_code), .store_clk, .bias_ok, .vctrl, .vset, .cmp);

endmodule
