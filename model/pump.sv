`timescale 1ps/1fs

// current into vctrl: up and dn sources from the pump rows at the present vctrl,
// plus the net switching charge spread over the reset overlap; hold opens the output,
// tie joins vctrl to vset through r_tie
module caiq_pump (
  input  logic up,
  input  logic dn,
  input  logic hold,
  input  logic tie,
  input  logic bias_ok,
  input  real  vctrl,
  input  real  vset,
  output real  current,
  output real  conductance,
  output real  source
);
  import caiq_model_pkg::*;

  real t_reset, r_tie, vdd, headroom;

  initial begin
    t_reset = get("t_reset");
    r_tie = get("r_tie");
    vdd = get("vdd");
    headroom = get("pump_headroom");
    check_table(PUMP_UP, "pump");
    check_table(QNET, "qnet");
    update();
    #0 update();
  end

  // the sources lose their current linearly over the last headroom to either rail
  function automatic real squeeze(real volts);
    if (volts <= 0.0) return 0.0;
    if (volts >= headroom) return 1.0;
    return volts / headroom;
  endfunction

  function automatic real up_current(real v);
    return interpolate(PUMP_UP, v) * squeeze(vdd - v);
  endfunction

  function automatic real dn_current(real v);
    return interpolate(PUMP_DN, v) * squeeze(v);
  endfunction

  // phase error at which a compared pair leaves no net charge, with a leakage current
  // drained each reference period
  function automatic real static_offset(real v, real leakage, real period);
    real mismatch, charge;
    mismatch = (up_current(v) - dn_current(v)) * t_reset;
    charge = mismatch + interpolate(QNET, v) - leakage * period;
    return charge > 0.0 ? -charge / dn_current(v) : -charge / up_current(v);
  endfunction

  function automatic void update();
    current = 0.0;
    if (hold === 1'b0 && bias_ok) begin
      if (up) current += up_current(vctrl);
      if (dn) current -= dn_current(vctrl);
      if (up && dn) current += interpolate(QNET, vctrl) / t_reset;
    end
    conductance = tie === 1'b1 ? 1.0 / r_tie : 0.0;
    source = vset;
  endfunction

  always @(up or dn or hold or tie or bias_ok or vset) update();

  // a long pulse (a lost reference) follows vctrl into the rails
  always @(vctrl) if (up || dn) update();

endmodule
