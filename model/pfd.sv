`timescale 1ps/1fs

// tri-state phase detector: up set by ref, dn by div, both cleared t_reset after the
// second; win loads on the falling ref edge whether an up-xor-dn pulse outlasted t_win
module caiq_pfd (
  input  logic   ref_clk,
  input  logic   div_clk,
  input  logic   clr,
  output logic   up,
  output logic   dn,
  output logic   win,
  output real    phase_error,
  output integer pairs
);
  import caiq_model_pkg::*;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  real t_reset, t_win;
  real t_ref, t_div;
  logic resetting, wide, long_pulse;
  int pulse = 0, pulse_due = 0;

  initial begin
    t_reset = get("t_reset");
    t_win = get("t_win");
    {up, dn, win, wide, long_pulse, resetting} = '0;
    phase_error = 0.0;
    pairs = 0;
    t_ref = 0.0;
    t_div = 0.0;
  end

  always @(posedge ref_clk)
    if (clr !== 1'b1 && !resetting) begin
      up = 1;
      t_ref = now();
    end

  always @(posedge div_clk)
    if (clr !== 1'b1 && !resetting) begin
      dn = 1;
      t_div = now();
    end

  // reset path
  always @(posedge up or posedge dn)
    if (up && dn && !resetting) begin
      resetting = 1;
      phase_error = t_div - t_ref;
      pairs++;
      resetting <= #(delay(t_reset)) 1'b0;
    end

  always @(negedge resetting) begin
    up = 0;
    dn = 0;
  end

  always @(posedge clr) begin
    {up, dn, win, wide, long_pulse} = '0;
    pairs = 0;
  end

  // width of the net error pulse
  always @(up or dn) begin
    pulse++;
    long_pulse = 0;
    if (up ^ dn) pulse_due <= #(delay(t_win)) pulse;
  end

  always @(pulse_due)
    if (pulse_due == pulse && (up ^ dn) && clr !== 1'b1) begin
      long_pulse = 1;
      wide = 1;
    end

  always @(negedge ref_clk)
    if (clr !== 1'b1) begin
      win <= wide;
      wide = long_pulse;
    end

endmodule
