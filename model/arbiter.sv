`timescale 1ps/1fs

// late = 1 when the divided edge came more than arb_offset after the reference edge, or
// not at all, by CAPTURE after the reference edge; held until the next capture
module caiq_arbiter (
  input  logic ref_clk,
  input  logic div_clk,
  output logic late
);
  import caiq_model_pkg::*;

  // the decision flop is clocked through a delay cell, 1 to 2 ns after the reference
  localparam real CAPTURE = 1.5e-9;
  // a divided edge this long before the reference belongs to its cycle
  localparam real WINDOW = 4e-9;

  function automatic real now();
    return $realtime * 1e-12;
  endfunction

  real offset, t_ref, t_div;

  initial begin
    offset = get("arb_offset");
    late = 0;
    t_ref = 0.0;
    t_div = -1.0;
  end

  always @(posedge div_clk) t_div = now();

  always @(posedge ref_clk) begin
    t_ref = now();
    #(delay(CAPTURE));
    late = !(t_div > t_ref - WINDOW && t_div - t_ref <= offset);
  end

endmodule
