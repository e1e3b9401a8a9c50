`timescale 1ps/1fs

// Divide by 32 counted on the oscillator's phase, with the 250 MHz tap (div4_clk) one
// stage earlier. After div_rst falls the chain waits for the next whole div_retime_cycles
// of the oscillator (1 for the built release, which restarts the whole chain on the next
// 4 GHz cycle after the reference edge), and the first div_clk rising edge follows
// div_first_cycles later plus the chain's delay div_delay, so the first edge's landing is
// a sawtooth over one retime period. The model bench sets all three from the landing that
// the transistor chain shows. While div_rst is high the transistor chain also runs in each
// high phase of ref_clk; the phase detector is cleared and the logic's divided-clock flops
// are held then, so the model holds the chain instead. Edges fall inside a step where the
// phase crosses a count, and are scheduled there, so they keep sub-ps precision.
module caiq_divider (
  input  logic   div_rst,
  input  real    frequency,
  input  real    phase,
  input  real    phase_time,
  input  integer tick,
  output logic   div_clk,
  output logic   div4_clk,
  output real    first_rise
);
  import caiq_model_pkg::*;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  real step, retime, first, chain_delay;
  real release_phase;
  bit released;
  int count, epoch = 0, serial = 0, due = 0;
  int pending_count[$], pending_epoch[$];

  function automatic real whole(real value, string name);
    if (value != $rtoi(value) || value < 1)
      $fatal(1, "caiq model: %s must be a positive whole number, not %g", name, value);
    return value;
  endfunction

  initial begin
    step = get("osc_step");
    retime = whole(get("div_retime_cycles"), "div_retime_cycles");
    first = whole(get("div_first_cycles"), "div_first_cycles");
    chain_delay = get("div_delay");
    if (first < 16) $fatal(1, "caiq model: div_first_cycles must be 16 or more");
    div_clk = 0;
    div4_clk = 0;
    first_rise = 0.0;
    release_phase = 0.0;
    released = 1;
    count = -2;
    #0 if (div_rst !== 1'b0) hold_reset();
  end

  // count k of the 250 MHz tap falls at phase release + first + 8 k; div_clk rises at k = 0
  function automatic real threshold(int k);
    return release_phase + first + 8.0 * k;
  endfunction

  function automatic void hold_reset();
    epoch++;
    released = 0;
    div_clk = 0;
    div4_clk = 0;
  endfunction

  always @(posedge div_rst) hold_reset();

  always @(negedge div_rst) begin : release_chain
    real now_phase;
    // the oscillator's own update time, not this module's view of the tick, because a
    // release in the same instant as a step may run before the tick reaches this module
    now_phase = phase + frequency * (now() - phase_time);
    release_phase = ($floor(now_phase / retime) + 1.0) * retime;
    count = -2;
    released = 1;
    first_rise = frequency > 0.0 ? now() + (threshold(0) - now_phase) / frequency + chain_delay : 0.0;
  end

  always @(tick) begin : schedule
    real wait_time;
    if (released && frequency > 0.0)
      while (threshold(count) < phase + frequency * step) begin
        wait_time = threshold(count) > phase ? (threshold(count) - phase) / frequency : 0.0;
        pending_count.push_back(count);
        pending_epoch.push_back(epoch);
        serial++;
        due <= #(delay(wait_time + chain_delay)) serial;
        count++;
      end
  end

  always @(due) begin : edge_out
    int k, e;
    k = pending_count.pop_front();
    e = pending_epoch.pop_front();
    if (e == epoch)
      case (((k % 4) + 4) % 4)
        0: {div4_clk, div_clk} = 2'b11;
        1: div4_clk = 0;
        2: {div4_clk, div_clk} = 2'b10;
        3: div4_clk = 0;
      endcase
  end

endmodule
