module caiq_trim #(
    parameter int DECISIONS = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       restart,
    input  logic       run,
    input  logic       late,
    output logic       trim_sign,
    output logic [5:0] trim_mag,
    output logic       settled
);
    localparam int HALF = DECISIONS / 2;

    logic [$clog2(DECISIONS)-1:0] decision;
    logic [$clog2(DECISIONS+1)-1:0] late_count;
    logic moved, moved_up;

    wire [$clog2(DECISIONS+1)-1:0] total = late_count + late;
    wire window_end = decision == DECISIONS - 1;
    wire step_up = window_end && total > HALF;
    wire step_down = window_end && total < HALF;

    // trim_sign set sources current into vctrl, so a late divided edge raises the code
    wire at_top = trim_sign && trim_mag == 6'd63;
    wire at_bottom = !trim_sign && trim_mag == 6'd63;
    wire reversal = moved && ((step_up && !moved_up) || (step_down && moved_up));
    // a request past either end is as settled as the range allows
    wire beyond = (step_up && at_top) || (step_down && at_bottom);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision <= '0;
            late_count <= '0;
            trim_sign <= 1'b0;
            trim_mag <= 6'd0;
            moved <= 1'b0;
            moved_up <= 1'b0;
            settled <= 1'b0;
        end else begin
            if (!run || clear) begin
                decision <= '0;
                late_count <= '0;
            end else if (window_end) begin
                decision <= '0;
                late_count <= '0;
            end else begin
                decision <= decision + 1'b1;
                late_count <= total;
            end

            if (clear) begin
                trim_sign <= 1'b0;
                trim_mag <= 6'd0;
            end else if (run && step_up && !at_top) begin
                if (!trim_sign && trim_mag != 6'd0)
                    trim_mag <= trim_mag - 1'b1;
                else begin
                    trim_sign <= 1'b1;
                    trim_mag <= trim_mag + 1'b1;
                end
            end else if (run && step_down && !at_bottom) begin
                if (trim_sign && trim_mag != 6'd0)
                    trim_mag <= trim_mag - 1'b1;
                else begin
                    trim_sign <= 1'b0;
                    trim_mag <= trim_mag + 1'b1;
                end
            end

            // the direction is forgotten when a calibration starts over, so that its
            // first settling is judged on its own steps
            if (clear || restart) begin
                moved <= 1'b0;
                settled <= 1'b0;
            end else if (run && (step_up || step_down)) begin
                moved <= 1'b1;
                moved_up <= step_up;
                if (reversal || beyond)
                    settled <= 1'b1;
            end
        end
endmodule
