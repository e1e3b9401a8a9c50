`timescale 1ps/1fs

// signed current into vctrl, code x i_trim_step, mirrored from the pump's reference;
// the pump's hold steers it off vctrl, as ip/trim.spice does
module caiq_trim_current (
  input  logic       sign,
  input  logic [5:0] magnitude,
  input  logic       bias_ok,
  input  logic       held,
  output real        current
);
  import caiq_model_pkg::*;

  real step;

  initial begin
    step = get("i_trim_step");
    if (!(step >= 0.0)) $fatal(1, "caiq model: i_trim_step must not be negative");
    update();
  end

  function automatic void update();
    if (bias_ok !== 1'b1 || held !== 1'b0 || $isunknown(magnitude))
      current = 0.0;
    else
      current = (sign === 1'b1 ? 1.0 : -1.0) * magnitude * step;
  endfunction

  always @(sign or magnitude or bias_ok or held) update();

endmodule
