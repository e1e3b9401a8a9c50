module caiq_trim #(
    parameter int DECISIONS = 16,
    // three times R C1 at the slowest corner (15.23 kohm, 21.81 pF), about 1 us
    parameter int HOLD_CYCLES = 125,
    parameter int CLEAR_MARGIN = 4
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
    logic [$clog2(DECISIONS)-1:0] decision;
    logic [$clog2(DECISIONS+1)-1:0] late_count;
    logic [$clog2(HOLD_CYCLES+1)-1:0] hold;
    logic tracking, moved, moved_up;

    wire [$clog2(DECISIONS+1)-1:0] total = late_count + late;
    wire holding = hold != '0;
    wire window_end = !holding && decision == DECISIONS - 1;

    // walking takes a unanimous window in the direction already taken
    wire all_late = total == DECISIONS;
    wire none_late = total == 0;
    wire walk_up = all_late && !(moved && !moved_up);
    wire walk_down = none_late && !(moved && moved_up);

    // tracking takes a window well past half
    wire clear_up = total >= DECISIONS - CLEAR_MARGIN;
    wire clear_down = total <= CLEAR_MARGIN;

    wire want_up = tracking ? clear_up : walk_up;
    wire want_down = tracking ? clear_down : walk_down;
    wire disagree = !tracking && !walk_up && !walk_down;
    wire reversal = tracking && moved && ((clear_up && !moved_up) || (clear_down && moved_up));

    // trim_sign set sources current into vctrl, so a late divided edge raises the code
    wire at_top = trim_sign && trim_mag == 6'd63;
    wire at_bottom = !trim_sign && trim_mag == 6'd63;
    // a request past either end is as settled as the range allows
    wire beyond = (want_up && at_top) || (want_down && at_bottom);

    wire judge = run && window_end && !settled;
    wire step_up = judge && want_up && !at_top;
    wire step_down = judge && want_down && !at_bottom;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision <= '0;
            late_count <= '0;
            hold <= HOLD_CYCLES;
            trim_sign <= 1'b0;
            trim_mag <= 6'd0;
            tracking <= 1'b0;
            moved <= 1'b0;
            moved_up <= 1'b0;
            settled <= 1'b0;
        end else begin
            // the loop moves the phase to a new code over about R C1, and after lock it
            // is still settling from the acquisition, so decisions wait out the hold
            if (!run || clear || (judge && (disagree || tracking)))
                hold <= HOLD_CYCLES;
            else if (holding)
                hold <= hold - 1'b1;

            if (!run || clear || holding || window_end) begin
                decision <= '0;
                late_count <= '0;
            end else begin
                decision <= decision + 1'b1;
                late_count <= total;
            end

            if (clear) begin
                trim_sign <= 1'b0;
                trim_mag <= 6'd0;
            end else if (step_up) begin
                if (!trim_sign && trim_mag != 6'd0)
                    trim_mag <= trim_mag - 1'b1;
                else begin
                    trim_sign <= 1'b1;
                    trim_mag <= trim_mag + 1'b1;
                end
            end else if (step_down) begin
                if (trim_sign && trim_mag != 6'd0)
                    trim_mag <= trim_mag - 1'b1;
                else begin
                    trim_sign <= 1'b0;
                    trim_mag <= trim_mag + 1'b1;
                end
            end

            // A walk ends at its first other window and the trim then tracks, a hold before
            // each judgement. A noiseless arbiter reads unanimous windows on both sides of
            // the zero, so a trim that went on tracking would hunt between the two codes
            // around it, a 1 ps square wave and a tone near -42 dBc. The code therefore
            // freezes with the first tracked reversal and moves again only after a restart.
            if (clear || restart) begin
                tracking <= 1'b0;
                moved <= 1'b0;
                settled <= 1'b0;
            end else if (judge) begin
                if (disagree) begin
                    tracking <= 1'b1;
                    moved <= 1'b0;
                end else begin
                    if (reversal || beyond)
                        settled <= 1'b1;
                    if (step_up || step_down) begin
                        moved <= 1'b1;
                        moved_up <= step_up;
                    end
                end
            end
        end
endmodule
