`timescale 1ps/1fs

// bias_ok follows en_bias after t_bias, osc_ok follows en_vco with the bias ready after
// t_osc; both drop at once
module caiq_bias (
  input  logic en_bias,
  input  logic en_vco,
  output logic bias_ok,
  output logic osc_ok
);
  import caiq_model_pkg::*;

  real t_bias, t_osc;
  int bias_request = 0, osc_request = 0;
  int bias_due = 0, osc_due = 0;

  initial begin
    t_bias = get("t_bias");
    t_osc = get("t_osc");
    bias_ok = 0;
    osc_ok = 0;
    #0 if (en_bias === 1'b1) request_bias();
  end

  // a request counts only if nothing changed while it waited
  task automatic request_bias();
    bias_request++;
    bias_ok = 0;
    if (en_bias === 1'b1) bias_due <= #(delay(t_bias)) bias_request;
  endtask

  always @(en_bias) request_bias();

  always @(bias_due)
    if (bias_due == bias_request) bias_ok = 1;

  always @(en_vco or bias_ok) begin
    osc_request++;
    osc_ok = 0;
    if (en_vco === 1'b1 && bias_ok) osc_due <= #(delay(t_osc)) osc_request;
  end

  always @(osc_due)
    if (osc_due == osc_request) osc_ok = 1;

endmodule
