`timescale 1ps/1fs

// drives the logic's side of caiq_analog by hand: cold start with vctrl tied near 0.9 V in
// band 8, divider releases at sixteen reference phases, a loop closing from a 50 ps start,
// then phase modulation of the reference for the closed-loop bandwidth
module tb_model;
  import caiq_model_pkg::*;

  localparam real PERIOD = 8e-9;
  localparam real START_ERROR = 50e-12;
  localparam real LOCK_LIMIT = 10e-12;
  localparam real LOCK_TIME_LIMIT = 1e-6;
  localparam real LANDING_LIMIT = 0.25e-9;
  localparam real OFFSET_TOLERANCE = 1e-12;
  localparam real PM_AMPLITUDE = 20e-12;
  localparam int PM_SETTLE = 100;
  localparam int PM_SAMPLES = 250;
  localparam int N = 32;
  localparam real PI = 3.14159265358979;

  logic ref_clk = 0, en_bias = 0, en_vco = 0, hold = 1, clr = 1, tie = 1, store_clk = 0, div_rst = 1;
  logic [3:0] band = 8;
  logic [5:0] store_code = 35;
  logic trim_sign = 0;
  logic [5:0] trim_mag = 0;
  logic div_clk, div4_clk, win, cmp, late;

  caiq_analog dut (.*);

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  // reference: rising edge k at k PERIOD + shift + pm_amplitude sin(2 pi pm_frequency k PERIOD)
  real shift = 0.0, pm_amplitude = 0.0, pm_frequency = 0.0;
  int ref_count = 0;

  function automatic real ref_edge(int k);
    return k * PERIOD + shift + pm_amplitude * $sin(2.0 * PI * pm_frequency * k * PERIOD);
  endfunction

  initial begin
    real next;
    next = ref_edge(1);
    forever begin
      #(delay(next) - $realtime);
      ref_clk = 1;
      ref_count++;
      #(delay(PERIOD / 2.0));
      ref_clk = 0;
      // changes made at the falling edge apply from the next rising edge
      #1;
      next = ref_edge(ref_count + 1);
    end
  end

  // compared pairs
  real errors[$], div_times[$];
  always @(dut.pfd_pairs)
    if (dut.pfd_pairs > 0) begin
      errors.push_back(dut.phase_error);
      div_times.push_back(dut.u_pfd.t_div);
    end

  real landing, worst_landing, release_time, first_div;
  int lock_index;
  real settled, implied, lock_time, kvco, vlock;
  real pm_hz[$], pm_gain[$];
  string failures[$];

  int div4_count = 0;
  bit counting = 0;
  int store_codes[$] = '{34, 36, 33, 37};
  logic store_expect[$] = '{1'b1, 1'b0, 1'b1, 1'b0};
  always @(posedge div4_clk) if (counting) div4_count++;

  task automatic count_window();
    @(posedge ref_clk) counting = 1;
    repeat (128) @(posedge ref_clk);
    counting = 0;
  endtask

  task automatic cycles(int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic release_divider();
    @(posedge ref_clk);
    div_rst <= 0;
    release_time = now();
  endtask

  // linear loop: G = Icp Kvco Z(s) / (N s), Z = (1 + s R C1) / (s Ct (1 + s R C1 C2 / Ct))
  function automatic real closed_gain(real f, real icp, real k, real r, real c1, real c2);
    real w, total, zero, pole, a0, den, g_re, g_im;
    w = 2.0 * PI * f;
    total = c1 + c2;
    zero = r * c1;
    pole = r * c1 * c2 / total;
    a0 = icp * k / (N * w * w * total);
    den = 1.0 + w * w * pole * pole;
    g_re = -a0 * (1.0 + w * w * zero * pole) / den;
    g_im = -a0 * w * (zero - pole) / den;
    return $sqrt((g_re * g_re + g_im * g_im) / ((1.0 + g_re) * (1.0 + g_re) + g_im * g_im));
  endfunction

  function automatic real formula_bandwidth(real k);
    real icp, f, previous, gain, previous_gain, level;
    icp = (dut.u_pump.up_current(vlock) + dut.u_pump.dn_current(vlock)) / 2.0;
    level = 1.0 / $sqrt(2.0);
    previous = 1e4;
    previous_gain = closed_gain(previous, icp, k, get("r_filter"), get("c1"), get("c2_mim") + get("c_var"));
    for (int i = 1; i <= 20000; i++) begin
      f = 1e4 * 10.0 ** (5.0 * i / 20000);
      gain = closed_gain(f, icp, k, get("r_filter"), get("c1"), get("c2_mim") + get("c_var"));
      if (gain < level)
        return $exp($ln(previous) + (level - previous_gain) * ($ln(f) - $ln(previous)) / (gain - previous_gain));
      previous = f;
      previous_gain = gain;
    end
    $fatal(1, "tb_model: no -3 dB point in the linear loop");
    return 0.0;
  endfunction

  // closed-loop gain of the divided edges against a reference modulated at f
  task automatic modulate(real f);
    real sum_sin, sum_cos, deviation, angle;
    int first, k;
    pm_amplitude = PM_AMPLITUDE;
    pm_frequency = f;
    cycles(PM_SETTLE);
    first = errors.size();
    cycles(PM_SAMPLES);
    sum_sin = 0.0;
    sum_cos = 0.0;
    for (int i = first; i < first + PM_SAMPLES; i++) begin
      k = $rtoi((div_times[i] - shift) / PERIOD + 0.5);
      deviation = div_times[i] - (k * PERIOD + shift);
      angle = 2.0 * PI * f * k * PERIOD;
      sum_sin += deviation * $sin(angle);
      sum_cos += deviation * $cos(angle);
    end
    pm_hz.push_back(f);
    pm_gain.push_back(2.0 / PM_SAMPLES * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / PM_AMPLITUDE);
  endtask

  initial begin
    real modulation[$], bandwidth, level, window_edges;

    // cold start, vctrl tied to code 35 (0.906 V)
    en_bias = 1;
    cycles(40);
    en_vco = 1;
    cycles(360);
    $display("source of the figures below: model (nominal_tt.txt, typical corner)");
    $display("tied vctrl %.4f V, f_vco %.5f GHz in band 8", dut.vctrl, dut.f_vco / 1e9);

    // band counter's window and the store's comparator on either side of vctrl
    release_divider();
    count_window();
    div_rst <= 1;
    $display("div4_clk rising edges in 128 reference cycles: %0d", div4_count);
    // the divided edges start within the landing error of the window's first reference
    // edge, so either whole count next to the fractional one is right
    window_edges = dut.f_vco * 128 * PERIOD / 16.0;
    if (div4_count != $rtoi(window_edges) && div4_count != $rtoi(window_edges) + 1)
      $fatal(1, "tb_model: %0d div4_clk edges at %.5f GHz", div4_count, dut.f_vco / 1e9);
    foreach (store_codes[i]) begin
      store_code = store_codes[i];
      @(negedge ref_clk) store_clk = 1;
      @(posedge ref_clk) store_clk = 0;
      if (cmp !== store_expect[i])
        $fatal(1, "tb_model: cmp %b at code %0d with vctrl %.4f V", cmp, store_codes[i], dut.vctrl);
    end
    store_code = 35;

    // first divided edge after releases at sixteen reference phases over a retiming period
    worst_landing = 0.0;
    for (int i = 0; i < 16; i++) begin
      @(negedge ref_clk);
      shift += 31.25e-12;
      release_divider();
      @(posedge div_clk);
      first_div = now();
      landing = first_div - (release_time + PERIOD);
      if ($abs(landing) > $abs(worst_landing)) worst_landing = landing;
      cycles(2);
      div_rst <= 1;
      cycles(2);
    end
    $display("first divided edge, worst of 16 release phases: %.1f ps", worst_landing * 1e12);
    // the other checks still run, so that one report gives every figure
    if ($abs(worst_landing) > LANDING_LIMIT) failures.push_back("first divided edge beyond 0.25 ns");

    // loop closing, the reference moved so that the first pair starts 50 ps late
    release_divider();
    @(negedge ref_clk);
    shift += dut.first_rise - START_ERROR - (release_time + PERIOD);
    {clr, hold, tie} <= 3'b000;
    cycles(400);
    if (errors.size() < 390) $fatal(1, "tb_model: only %0d compared pairs", errors.size());
    if ($abs(errors[0] - START_ERROR) > 1e-12)
      $fatal(1, "tb_model: the first pair started %.2f ps late, not 50 ps", errors[0] * 1e12);
    lock_index = 0;
    foreach (errors[i])
      if ($abs(errors[i]) > LOCK_LIMIT) lock_index = i + 1;
    if (lock_index >= errors.size()) $fatal(1, "tb_model: never within 10 ps");
    lock_time = div_times[lock_index] - div_times[0];
    settled = 0.0;
    for (int i = errors.size() - 8; i < errors.size(); i++) settled += errors[i] / 8.0;
    vlock = dut.vctrl;
    implied = dut.u_pump.static_offset(vlock, get("i_leak"), PERIOD);
    $display("first pair %.2f ps, within 10 ps from pair %0d, %.3f us after the first", errors[0] * 1e12,
             lock_index, lock_time * 1e6);
    $display("settled phase error %.3f ps (mean of the last 8 of 400 pairs), implied static offset %.3f ps at vctrl %.4f V",
             settled * 1e12, implied * 1e12, vlock);
    if (lock_time > LOCK_TIME_LIMIT) $fatal(1, "tb_model: locking took %.3f us", lock_time * 1e6);
    if ($abs(settled - implied) > OFFSET_TOLERANCE)
      $fatal(1, "tb_model: settled %.3f ps away from the implied offset", (settled - implied) * 1e12);

    // bandwidth from phase modulation; 250 pairs hold a whole number of periods at each frequency
    modulation = '{1e6, 2e6, 3e6, 3.5e6, 4e6, 4.5e6, 5e6, 6e6};
    foreach (modulation[i]) modulate(modulation[i]);
    pm_amplitude = 0.0;
    level = 1.0 / $sqrt(2.0);
    bandwidth = 0.0;
    for (int i = 1; i < pm_hz.size(); i++)
      if (bandwidth == 0.0 && pm_gain[i] < level && pm_gain[i-1] >= level)
        bandwidth = $exp($ln(pm_hz[i-1]) + (level - pm_gain[i-1]) * ($ln(pm_hz[i]) - $ln(pm_hz[i-1]))
                         / (pm_gain[i] - pm_gain[i-1]));
    foreach (pm_hz[i]) $display("modulation %.1f MHz: %.2f dB", pm_hz[i] / 1e6, 20.0 * $log10(pm_gain[i]));
    if (bandwidth == 0.0) $fatal(1, "tb_model: no -3 dB crossing between 1 and 6 MHz");
    kvco = (dut.u_oscillator.tuning(8, vlock + 1e-3) - dut.u_oscillator.tuning(8, vlock - 1e-3)) / 2e-3;
    $display("closed-loop -3 dB bandwidth %.3f MHz; linear formula %.3f MHz at the model's Kvco of %.1f MHz/V, %.3f MHz at 133.8 MHz/V",
             bandwidth / 1e6, formula_bandwidth(kvco) / 1e6, kvco / 1e6, formula_bandwidth(133.8e6) / 1e6);
    if ($abs(bandwidth / formula_bandwidth(kvco) - 1.0) > 0.1)
      $fatal(1, "tb_model: bandwidth more than 10%% from the linear formula");
    foreach (failures[i]) $display("tb_model: %s", failures[i]);
    if (failures.size() > 0) $fatal(1, "tb_model: FAIL");
    $display("tb_model: PASS");
    $finish;
  end

endmodule
