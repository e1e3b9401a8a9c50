`timescale 1ps/1fs

// string DAC vset = store_zero + code store_step, and a clocked comparator that
// decides on the rising store_clk whether vctrl + cmp_offset is above vset less half a
// step and shows it t_cmp later; without the bias it reads 0
module caiq_store (
  input  logic [5:0] code,
  input  logic       store_clk,
  input  logic       bias_ok,
  input  real        vctrl,
  output real        vset,
  output logic       cmp
);
  import caiq_model_pkg::*;

  real zero, volts_per_code, offset, decision_time;

  initial begin
    zero = get("store_zero");
    volts_per_code = get("store_step");
    offset = get("cmp_offset");
    decision_time = get("t_cmp");
    cmp = 0;
    set_level();
    #0 set_level();
  end

  function automatic void set_level();
    vset = $isunknown(code) ? zero : zero + code * volts_per_code;
  endfunction

  always @(code) set_level();

  always @(posedge store_clk)
    cmp <= #(delay(decision_time)) bias_ok && vctrl + offset > vset - volts_per_code / 2;

endmodule
