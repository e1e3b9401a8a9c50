module caiq_store_control #(
    parameter int SETTLE_CYCLES = 3,
    parameter int TRACK_CYCLES = 16,
    parameter logic [5:0] SEARCH_CODE = 6'd22
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset,
    input  logic [5:0] preset_code,
    input  logic       convert,
    input  logic       run,
    input  logic       cmp,
    output logic [5:0] held,
    output logic       probe,
    output logic [5:0] probe_code,
    output logic       clock_request,
    output logic       converted
);
    typedef enum logic [1:0] {IDLE, CONVERT, TRACK} mode_t;

    // one decision: code applied at 0, comparator clocked at SETTLE_CYCLES (on the
    // following falling edge), decision read two cycles later
    localparam int CLOCK_AT = SETTLE_CYCLES;
    localparam int DECIDE_AT = SETTLE_CYCLES + 2;

    mode_t mode;
    logic [4:0] timer;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic check_up;

    wire [5:0] trial = result | (6'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode <= IDLE;
            timer <= '0;
            bit_index <= 3'd5;
            result <= '0;
            check_up <= 1'b0;
            held <= SEARCH_CODE;
            probe <= 1'b0;
            probe_code <= SEARCH_CODE;
            clock_request <= 1'b0;
            converted <= 1'b0;
        end else begin
            converted <= 1'b0;
            clock_request <= 1'b0;
            timer <= timer + 1'b1;

            if (preset)
                held <= preset_code;

            if (!run) begin
                mode <= IDLE;
                probe <= 1'b0;
                timer <= '0;
            end else
                case (mode)
                    IDLE:
                        if (convert) begin
                            mode <= CONVERT;
                            timer <= '0;
                            bit_index <= 3'd5;
                            result <= '0;
                            probe <= 1'b1;
                            probe_code <= 6'd32;
                        end else
                            timer <= '0;

                    CONVERT: begin
                        clock_request <= timer == CLOCK_AT;
                        if (timer == DECIDE_AT) begin
                            timer <= '0;
                            if (bit_index == 3'd0) begin
                                held <= cmp ? trial : result;
                                probe <= 1'b0;
                                converted <= 1'b1;
                                mode <= TRACK;
                                check_up <= 1'b0;
                            end else begin
                                result <= cmp ? trial : result;
                                bit_index <= bit_index - 1'b1;
                                probe_code <= (cmp ? trial : result) | (6'd1 << (bit_index - 1'b1));
                            end
                        end
                    end

                    TRACK: begin
                        // the held code is the one below vctrl, so checks alternate
                        // between it (step down) and the code above it (step up)
                        if (timer == 0) begin
                            probe <= check_up && held != 6'd63;
                            probe_code <= held + 1'b1;
                        end
                        clock_request <= timer == CLOCK_AT;
                        if (timer == DECIDE_AT) begin
                            probe <= 1'b0;
                            if (check_up && cmp && held != 6'd63)
                                held <= held + 1'b1;
                            else if (!check_up && !cmp && held != 6'd0)
                                held <= held - 1'b1;
                        end
                        if (timer == TRACK_CYCLES - 1) begin
                            timer <= '0;
                            check_up <= !check_up;
                        end
                    end

                    default: mode <= IDLE;
                endcase
        end
endmodule
