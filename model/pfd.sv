`timescale 1ps/1fs

// tri-state phase detector: up set by ref, dn by div, both cleared t_reset after the
// second; win loads on the falling ref edge whether an up-xor-dn pulse outlasted t_win,
// and fast_hold holds the pump through a divided edge that finds no reference
module caiq_pfd (
  input  logic   ref_clk,
  input  logic   div_clk,
  input  logic   clr,
  output logic   up,
  output logic   dn,
  output logic   win,
  output logic   fast_hold,
  output real    phase_error,
  output integer pairs
);
  import caiq_model_pkg::*;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  // Fast hold of ip/pfd_hold.spice, with design values at tt that bench dropout measures
  // (hold_threshold_ns, hold_after_dn_ns). A net dn pulse longer than HOLD_THRESHOLD fires
  // it, and the pump is held once the pulse has lasted HOLD_AFTER, until up rises or dn
  // falls. A pulse that ends between the two raises the hold only over the reset overlap,
  // where up and dn cancel, so the model counts it and leaves the pump alone.
  localparam real HOLD_THRESHOLD = 0.45e-9;
  localparam real HOLD_AFTER = 0.81e-9;

  real t_reset, t_win;
  real t_ref, t_div;
  logic resetting, wide, long_pulse;
  int pulse = 0, pulse_due = 0, alone_due = 0, hold_due = 0;

  // observation for testbenches
  int fast_holds = 0;

  initial begin
    t_reset = get("t_reset");
    t_win = get("t_win");
    {up, dn, win, wide, long_pulse, resetting, fast_hold} = '0;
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
    fast_hold = 0;
    if (up ^ dn) pulse_due <= #(delay(t_win)) pulse;
    if (dn && !up) begin
      alone_due <= #(delay(HOLD_THRESHOLD)) pulse;
      hold_due <= #(delay(HOLD_AFTER)) pulse;
    end
  end

  always @(alone_due)
    if (alone_due == pulse && dn && !up) fast_holds++;

  always @(hold_due)
    if (hold_due == pulse && dn && !up) fast_hold = 1;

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
