module caiq_lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOL_WINDOW = 16,
    parameter int LOL_COUNT = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic win,
    output logic lock,
    output logic lol_event
);
    logic [$clog2(LOCK_CYCLES)-1:0] good;
    logic [LOL_WINDOW-1:0] history;
    logic [$clog2(LOL_WINDOW+1)-1:0] bad, bad_next;

    // wide cycles among the last LOL_WINDOW, a sliding window
    assign bad_next = bad + win - history[LOL_WINDOW-1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lock <= 1'b0;
            lol_event <= 1'b0;
            good <= '0;
            history <= '0;
            bad <= '0;
        end else begin
            lol_event <= 1'b0;
            if (!enable) begin
                lock <= 1'b0;
                good <= '0;
                history <= '0;
                bad <= '0;
            end else if (!lock) begin
                history <= '0;
                bad <= '0;
                if (win)
                    good <= '0;
                else if (good == LOCK_CYCLES - 1) begin
                    good <= '0;
                    lock <= 1'b1;
                end else
                    good <= good + 1'b1;
            end else if (bad_next >= LOL_COUNT) begin
                lock <= 1'b0;
                lol_event <= 1'b1;
                history <= '0;
                bad <= '0;
            end else begin
                history <= {history[LOL_WINDOW-2:0], win};
                bad <= bad_next;
            end
        end
endmodule
