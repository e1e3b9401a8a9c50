module caiq_band_counter (
    input  logic       div4_clk,
    input  logic       run_n,
    input  logic       window,
    output logic [9:0] count,
    output logic       done
);
    logic [2:0] gate;

    wire counting = gate[1];
    wire opened = gate[1] && !gate[2];
    wire closed = !gate[1] && gate[2];

    always_ff @(posedge div4_clk or negedge run_n)
        if (!run_n) begin
            gate <= '0;
            count <= '0;
            done <= 1'b0;
        end else begin
            gate <= {gate[1:0], window};
            if (opened)
                count <= 10'd1;
            else if (counting && count != '1)
                count <= count + 1'b1;

            // count stays frozen while done is high, until the next window opens
            if (opened)
                done <= 1'b0;
            else if (closed)
                done <= 1'b1;
        end
endmodule
