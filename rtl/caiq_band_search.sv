module caiq_band_search #(
    parameter int SETTLE_CYCLES = 4,
    // the tie charges C1 through the filter's R, so a jump to the end of the control
    // range settles over several of its time constants
    parameter int RECOUNT_SETTLE_CYCLES = 96,
    parameter int WINDOW_CYCLES = 128,
    parameter int COLLECT_CYCLES = 16,
    parameter int TARGET_COUNT = 256,
    parameter int RECOUNT_MARGIN = 1,
    parameter logic [5:0] SEARCH_CODE = 6'd22,
    parameter logic [5:0] LOW_CODE = 6'd3,
    parameter logic [5:0] HIGH_CODE = 6'd60
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       miss_event,
    input  logic       lor_event,
    input  logic [9:0] count,
    input  logic       count_done,
    output logic       window,
    output logic [3:0] band,
    output logic       probe,
    output logic [5:0] probe_code,
    output logic [5:0] close_code,
    output logic       found,
    output logic       failed
);
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, COLLECT} phase_t;

    phase_t phase;
    logic [7:0] timer;
    logic [3:0] low, high;
    logic recount, started, bad_window, repeated;

    logic [9:0] measured;
    logic [4:0] sum;
    logic [3:0] next_low, next_high, next_mid;
    logic slow_enough, end_band_reached;

    // a window whose count never came back reads as zero, as for a stopped oscillator
    assign measured = (started && count_done) ? count : 10'd0;
    assign slow_enough = measured <= TARGET_COUNT;
    assign next_low = slow_enough ? low : band + 1'b1;
    assign next_high = slow_enough ? band : high;
    assign sum = next_low + next_high;
    assign next_mid = sum[4:1];
    assign end_band_reached = (band == 4'd0) ? measured + RECOUNT_MARGIN >= TARGET_COUNT
                                             : measured <= TARGET_COUNT + RECOUNT_MARGIN;

    wire collected = phase == COLLECT && (count_done || timer == COLLECT_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            low <= 4'd0;
            high <= 4'd15;
            band <= 4'd7;
            recount <= 1'b0;
            started <= 1'b0;
            bad_window <= 1'b0;
            repeated <= 1'b0;
            window <= 1'b0;
            probe <= 1'b0;
            probe_code <= LOW_CODE;
            close_code <= SEARCH_CODE;
            found <= 1'b0;
            failed <= 1'b0;
        end else begin
            found <= 1'b0;
            failed <= 1'b0;
            timer <= timer + 1'b1;

            if (abort) begin
                phase <= IDLE;
                window <= 1'b0;
                probe <= 1'b0;
            end else if (start || (lor_event && phase != IDLE)) begin
                phase <= SETTLE;
                timer <= '0;
                low <= 4'd0;
                high <= 4'd15;
                band <= 4'd7;
                recount <= 1'b0;
                bad_window <= 1'b0;
                repeated <= 1'b0;
                window <= 1'b0;
                probe <= 1'b0;
                close_code <= SEARCH_CODE;
            end else begin
                if (miss_event)
                    bad_window <= 1'b1;

                case (phase)
                    IDLE: timer <= '0;

                    SETTLE:
                        if (timer == (recount ? RECOUNT_SETTLE_CYCLES : SETTLE_CYCLES) - 1) begin
                            phase <= COUNT;
                            timer <= '0;
                            window <= 1'b1;
                            started <= 1'b0;
                        end

                    COUNT: begin
                        if (!count_done)
                            started <= 1'b1;
                        if (timer == WINDOW_CYCLES - 1) begin
                            phase <= COLLECT;
                            timer <= '0;
                            window <= 1'b0;
                        end
                    end

                    COLLECT:
                        if (collected) begin
                            timer <= '0;
                            phase <= SETTLE;
                            if (bad_window || miss_event) begin
                                // repeat the window once, then start over
                                bad_window <= 1'b0;
                                repeated <= 1'b1;
                                if (repeated) begin
                                    low <= 4'd0;
                                    high <= 4'd15;
                                    band <= 4'd7;
                                    recount <= 1'b0;
                                    repeated <= 1'b0;
                                    probe <= 1'b0;
                                end
                            end else if (recount) begin
                                // the loop closes from the end of the range, near its lock point
                                phase <= IDLE;
                                probe <= 1'b0;
                                close_code <= probe_code;
                                found <= end_band_reached;
                                failed <= !end_band_reached;
                            end else begin
                                low <= next_low;
                                high <= next_high;
                                band <= next_low == next_high ? next_low : next_mid;
                                if (next_low == next_high) begin
                                    // an end band is counted again with vctrl at the end of
                                    // the control range toward the target
                                    if (next_low == 4'd0 || next_low == 4'd15) begin
                                        recount <= 1'b1;
                                        probe <= 1'b1;
                                        probe_code <= next_low == 4'd0 ? HIGH_CODE : LOW_CODE;
                                    end else begin
                                        phase <= IDLE;
                                        found <= 1'b1;
                                    end
                                end
                            end
                        end

                    default: phase <= IDLE;
                endcase
            end
        end
endmodule
