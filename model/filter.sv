`timescale 1ps/1fs

// R in series with C1, C2 (MIM and varactors) across both, an optional conductance to a
// source (the tie) and the leakage out of vctrl. The state x = (vctrl, vc1) obeys
// x' = A x + b with inputs constant between events, so each advance over h is exact:
// x(h) = e^(A h) x + (integral of e^(A s) over h) b, both from Sylvester's formula on
// A's two real eigenvalues.
module caiq_filter (
  input  real current,
  input  real conductance,
  input  real source,
  output real vctrl,
  output real vc1
);
  import caiq_model_pkg::*;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  real r, c1, c2, leakage, step;
  real last, i_in, g_in, v_in;

  initial begin
    r = get("r_filter");
    c1 = get("c1");
    c2 = get("c2_mim") + get("c_var");
    leakage = get("i_leak");
    if (!(r > 0 && c1 > 0 && c2 > 0))
      $fatal(1, "caiq model: r_filter, c1 and c2 must be positive");
    vctrl = 0.0;
    vc1 = 0.0;
    last = 0.0;
    i_in = 0.0;
    g_in = 0.0;
    v_in = 0.0;
    modes();
  end

  // (e^(x h) - 1) / x, h at x = 0
  function automatic real integral(real x, real h);
    if (x * h > -1e-6 && x * h < 1e-6) return h * (1.0 + x * h / 2.0);
    return ($exp(x * h) - 1.0) / x;
  endfunction

  // eigenvalues of A, recomputed when the conductance changes
  real a11, a12, a21, a22, fast, slow, span, modes_for;
  real cached_h, e_fast, e_slow, p_fast, p_slow;

  function automatic void modes();
    real trace, det;
    a11 = -(1.0 / r + g_in) / c2;
    a12 = 1.0 / (r * c2);
    a21 = 1.0 / (r * c1);
    a22 = -1.0 / (r * c1);
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    fast = trace / 2.0 - $sqrt(trace * trace / 4.0 - det);
    slow = det / fast;
    span = fast - slow;
    modes_for = g_in;
    cached_h = -1.0;
  endfunction

  function automatic void advance(real t);
    real h, b1, v, u;
    h = t - last;
    if (h <= 0.0) return;
    if (g_in != modes_for) modes();
    if (h != cached_h) begin
      e_fast = $exp(fast * h);
      e_slow = $exp(slow * h);
      p_fast = integral(fast, h);
      p_slow = integral(slow, h);
      cached_h = h;
    end
    b1 = (i_in - leakage + g_in * v_in) / c2;

    // f(A) = (f(fast) (A - slow) - f(slow) (A - fast)) / (fast - slow)
    v = ((e_fast * (a11 - slow) - e_slow * (a11 - fast)) * vctrl + (e_fast - e_slow) * a12 * vc1
         + (p_fast * (a11 - slow) - p_slow * (a11 - fast)) * b1) / span;
    u = ((e_fast - e_slow) * a21 * vctrl + (e_fast * (a22 - slow) - e_slow * (a22 - fast)) * vc1
         + (p_fast - p_slow) * a21 * b1) / span;
    vctrl = v;
    vc1 = u;
    last = t;
  endfunction

  always @(current or conductance or source) begin
    advance(now());
    i_in = current;
    g_in = conductance;
    v_in = source;
  end

  // ticks on the oscillator's step, so that every reader sees a fresh vctrl
  initial begin
    step = get("osc_step");
    if (!(step > 0)) $fatal(1, "caiq model: osc_step must be positive");
    forever begin
      #(delay(step));
      advance(now());
    end
  end

endmodule
