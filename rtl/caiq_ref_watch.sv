module caiq_ref_watch #(
    parameter int MISS_CYCLES = 3,
    parameter int LOR_CYCLES = 7
) (
    input  logic div4_clk,
    input  logic rst_n,
    input  logic run_n,
    input  logic ref_toggle,
    input  logic ref_open,
    output logic hold,
    output logic tie,
    output logic lor,
    output logic miss_toggle,
    output logic lor_toggle
);
    logic [2:0] seen;
    logic open_meta, open_sync;
    logic [3:0] since;
    logic armed, miss_now, lor_now;

    wire ref_edge = seen[1] ^ seen[2];

    // since counts div4_clk cycles without a reference edge, which arrives every
    // second cycle (third cycle near an end band)
    assign miss_now = armed && !ref_edge && since == MISS_CYCLES - 1;
    assign lor_now = armed && !ref_edge && since == LOR_CYCLES - 1;

    always_ff @(posedge div4_clk or negedge run_n)
        if (!run_n) begin
            seen <= '0;
            open_meta <= 1'b0;
            open_sync <= 1'b0;
            since <= '0;
            armed <= 1'b0;
            hold <= 1'b0;
            tie <= 1'b0;
            lor <= 1'b0;
        end else begin
            seen <= {seen[1:0], ref_toggle};
            open_meta <= ref_open;
            open_sync <= open_meta;

            // the count starts at the first edge through the synchroniser
            if (ref_edge) begin
                since <= '0;
                armed <= 1'b1;
            end else if (armed && since != '1)
                since <= since + 1'b1;

            // a missed edge ties vctrl at once as well, to return the charge that dn took
            // before the phase detector's fast hold; release only once the reference is
            // back and the sequencer holds the loop itself
            if (miss_now) begin
                hold <= 1'b1;
                tie <= 1'b1;
            end else if (ref_edge && open_sync) begin
                hold <= 1'b0;
                tie <= 1'b0;
            end
            if (lor_now)
                lor <= 1'b1;
            else if (ref_edge && open_sync)
                lor <= 1'b0;
        end

    // event toggles keep their state while the divider is stopped, so that a restart
    // shows no false edge in the reference domain
    always_ff @(posedge div4_clk or negedge rst_n)
        if (!rst_n) begin
            miss_toggle <= 1'b0;
            lor_toggle <= 1'b0;
        end else if (run_n) begin
            miss_toggle <= miss_toggle ^ miss_now;
            lor_toggle <= lor_toggle ^ lor_now;
        end
endmodule
