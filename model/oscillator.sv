`timescale 1ps/1fs

// The tank gives 1/f^2 = 4 pi^2 L (C_fixed + C_bank(band) + C_var(vctrl)), so each band is
// y = 1/f^2 = a(band) + k(band) s(vctrl): the varactor's shape s is the y of the band with
// the most rows (a monotone cubic through them), and each band's own rows give its fixed
// and bank part a and its varactor scale k. Beyond the rows the curve is held flat.
// The phase (in oscillator cycles) is integrated with a fixed step and a frequency held
// over each step; tick marks every update, and phase_time is the time of the last one.
module caiq_oscillator (
  input  logic       run,
  input  logic [3:0] band,
  input  real        vctrl,
  output real        frequency,
  output real        phase,
  output real        phase_time,
  output integer     tick
);
  import caiq_model_pkg::*;

  real step;
  real shape_v[$], shape_y[$], slope[$];
  real offset[16], scale[16];

  function automatic real shape(real v);
    int last, i;
    real h, x, y0, y1, m0, m1;
    last = shape_v.size() - 1;
    if (v <= shape_v[0]) return shape_y[0];
    if (v >= shape_v[last]) return shape_y[last];
    i = 1;
    while (v > shape_v[i]) i++;
    h = shape_v[i] - shape_v[i-1];
    x = (v - shape_v[i-1]) / h;
    y0 = shape_y[i-1];
    y1 = shape_y[i];
    m0 = slope[i-1] * h;
    m1 = slope[i] * h;
    return (2*x*x*x - 3*x*x + 1) * y0 + (x*x*x - 2*x*x + x) * m0
         + (-2*x*x*x + 3*x*x) * y1 + (x*x*x - x*x) * m1;
  endfunction

  function automatic real tuning(logic [3:0] code, real v);
    return 1.0 / $sqrt(offset[code] + scale[code] * shape(v));
  endfunction

  // Fritsch-Carlson slopes keep the cubic monotone between rows
  function automatic void build_shape(int reference);
    int count, j;
    real v, y, secant[$], alpha, beta, tau;
    for (int i = 0; i < osc_band.size(); i++)
      if (osc_band[i] == reference) begin
        v = osc_vctrl[i];
        y = 1.0 / (osc_hz[i] * osc_hz[i]);
        j = shape_v.size();
        while (j > 0 && shape_v[j-1] > v) j--;
        if (j > 0 && shape_v[j-1] == v)
          $fatal(1, "caiq model: band %0d has two rows at vctrl %g", reference, v);
        shape_v.insert(j, v);
        shape_y.insert(j, y);
      end
    count = shape_v.size();
    for (int i = 0; i < count - 1; i++)
      secant.push_back((shape_y[i+1] - shape_y[i]) / (shape_v[i+1] - shape_v[i]));
    for (int i = 0; i < count; i++)
      if (i == 0) slope.push_back(secant[0]);
      else if (i == count - 1) slope.push_back(secant[count-2]);
      else if (secant[i-1] * secant[i] <= 0) slope.push_back(0.0);
      else slope.push_back((secant[i-1] + secant[i]) / 2.0);
    for (int i = 0; i < count - 1; i++)
      if (secant[i] == 0) begin
        slope[i] = 0;
        slope[i+1] = 0;
      end else begin
        alpha = slope[i] / secant[i];
        beta = slope[i+1] / secant[i];
        if (alpha * alpha + beta * beta > 9.0) begin
          tau = 3.0 / $sqrt(alpha * alpha + beta * beta);
          slope[i] = tau * alpha * secant[i];
          slope[i+1] = tau * beta * secant[i];
        end
      end
  endfunction

  // least squares of a row's y against the shape, exact for one or two rows
  function automatic void fit_band(int code);
    int count;
    real s, y, sum_s, sum_y, sum_ss, sum_sy, spread;
    count = 0;
    sum_s = 0;
    sum_y = 0;
    sum_ss = 0;
    sum_sy = 0;
    for (int i = 0; i < osc_band.size(); i++)
      if (osc_band[i] == code) begin
        s = shape(osc_vctrl[i]);
        y = 1.0 / (osc_hz[i] * osc_hz[i]);
        count++;
        sum_s += s;
        sum_y += y;
        sum_ss += s * s;
        sum_sy += s * y;
      end
    if (count == 0) $fatal(1, "caiq model: no f rows for band %0d", code);
    spread = sum_ss - sum_s * sum_s / count;
    if (count == 1 || spread <= 0.0) begin
      scale[code] = 1.0;
      offset[code] = (sum_y - sum_s) / count;
    end else begin
      scale[code] = (sum_sy - sum_s * sum_y / count) / spread;
      offset[code] = (sum_y - scale[code] * sum_s) / count;
    end
    if (!(scale[code] > 0))
      $fatal(1, "caiq model: band %0d rows do not rise in frequency with vctrl", code);
  endfunction

  initial begin
    int rows[16], reference;
    step = get("osc_step");
    if (!(step > 0)) $fatal(1, "caiq model: osc_step must be positive");
    for (int code = 0; code < 16; code++) rows[code] = 0;
    foreach (osc_band[i]) rows[osc_band[i]]++;
    reference = 0;
    for (int code = 1; code < 16; code++)
      if (rows[code] > rows[reference]) reference = code;
    if (rows[reference] < 3)
      $fatal(1, "caiq model: one band needs three or more f rows for the varactor's shape");
    build_shape(reference);
    for (int code = 0; code < 16; code++) fit_band(code);
    for (int code = 0; code < 15; code++)
      if (!(tuning(code + 1, 0.85) < tuning(code, 0.85)))
        $fatal(1, "caiq model: band %0d is not below band %0d in frequency", code + 1, code);

    frequency = 0.0;
    phase = 0.0;
    phase_time = 0.0;
    tick = 0;
    forever begin
      wait (run === 1'b1);
      while (run === 1'b1) begin
        if ($isunknown(band)) $fatal(1, "caiq model: band is unknown while the oscillator runs");
        frequency = tuning(band, vctrl);
        tick++;
        #(delay(step));
        phase += frequency * step;
        phase_time = $realtime * 1e-12;
      end
      frequency = 0.0;
      phase_time = $realtime * 1e-12;
      tick++;
    end
  end

endmodule
