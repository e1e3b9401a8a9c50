module caiq_logic #(
    parameter logic [5:0] SEARCH_CODE = 6'd22,
    parameter int BIAS_CYCLES = 24,
    parameter int VCO_CYCLES = 24,
    parameter int WAKE_CYCLES = 8
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       park,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       cal_fail,

    input  logic       div4_clk,
    input  logic       win,
    input  logic       cmp,
    output logic       en_bias,
    output logic       en_vco,
    output logic [3:0] band,
    output logic       hold,
    output logic       clr,
    output logic       tie,
    output logic [5:0] store_code,
    output logic       store_clk,
    output logic       div_rst,
    input  logic       late,
    output logic       trim_sign,
    output logic [5:0] trim_mag
);
    logic ref_rst_n, reset_meta;
    logic park_pin;
    logic enable, park_bit, recal, band_override, lol_sticky, lor_sticky;
    logic [3:0] band_code, seq_band, search_band;
    logic closed, closed_fall, watch_on, searching;
    logic search_start, search_window, search_probe, search_found, search_failed;
    logic [5:0] search_probe_code, search_close_code;
    logic store_preset, store_run, convert, converted;
    logic store_probe, clock_request;
    logic [5:0] held_code, store_probe_code;
    logic cal_done, locked, lol_event, detect_enable;
    logic ref_toggle;
    logic div4_arm, div4_run_n, div4_reset_n;
    logic watch_hold, watch_tie, watch_lor, miss_toggle, lor_toggle;
    logic [9:0] count;
    logic count_done, count_done_sync, watch_hold_sync;
    logic miss_sync, lor_sync, miss_last, lor_last, miss_seen, lor_seen;
    logic closed_settled;
    logic trim_settled, trim_restart;

    // reset release in the reference domain
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            ref_rst_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            ref_rst_n <= reset_meta;
        end

    caiq_sync park_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(park), .q(park_pin));

    caiq_regs regs (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .lock, .lol_set(lol_event), .lor_set(lor_seen), .cal_done, .cal_fail,
        .band_in_use(band), .trim_sign, .trim_mag,
        .enable, .park(park_bit), .recal, .band_override, .band_code,
        .lol_sticky, .lor_sticky
    );

    caiq_sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES), .VCO_CYCLES(VCO_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)
    ) sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable, .park(park_pin || park_bit), .recal, .band_override, .band_code,
        .search_found, .search_failed, .search_band,
        .lock(locked), .converted, .trim_settled,
        .miss_event(miss_seen), .lor_event(lor_seen), .watch_hold(watch_hold_sync),
        .en_bias, .en_vco, .div_rst, .closed, .watch_on, .searching,
        .search_start, .store_preset, .store_run, .convert,
        .band(seq_band), .cal_done, .cal_fail, .trim_restart
    );

    caiq_band_search #(.SEARCH_CODE(SEARCH_CODE), .HIGH_CODE(6'd60), .LOW_CODE(6'd3)) search (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start(search_start), .abort(!searching),
        .miss_event(miss_seen), .lor_event(lor_seen),
        .count, .count_done(count_done_sync),
        .window(search_window), .band(search_band),
        .probe(search_probe), .probe_code(search_probe_code), .close_code(search_close_code),
        .found(search_found), .failed(search_failed)
    );

    caiq_store_control #(.SEARCH_CODE(SEARCH_CODE)) store (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .preset(store_preset || search_found),
        .preset_code(search_found ? search_close_code : SEARCH_CODE),
        .convert, .run(store_run), .cmp,
        .held(held_code), .probe(store_probe), .probe_code(store_probe_code),
        .clock_request, .converted
    );

    // lock counts from the second cycle after closing, the first with compared edges
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            closed_settled <= 1'b0;
        else
            closed_settled <= closed;
    assign detect_enable = closed && closed_settled && !watch_hold_sync;

    caiq_lock_detect lock_detect (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(detect_enable), .win,
        .lock(locked), .lol_event
    );

    // late is held from a few ns after each reference edge, so it is read directly
    caiq_trim trim (
        .clk(ref_clk), .rst_n(ref_rst_n), .clear(recal || !enable), .restart(trim_restart),
        .run(lock), .late, .trim_sign, .trim_mag, .settled(trim_settled)
    );

    // the loop opens on a rising edge and closes on the falling edge after the
    // divider's release, while clr still holds both phase detector outputs low
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            closed_fall <= 1'b0;
            store_clk <= 1'b0;
        end else begin
            closed_fall <= closed;
            store_clk <= clock_request;
        end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;

    // divider-clock domain, held reset while the divider is stopped
    assign div4_reset_n = ref_rst_n && watch_on;

    always_ff @(posedge div4_clk or negedge div4_reset_n)
        if (!div4_reset_n) begin
            div4_arm <= 1'b0;
            div4_run_n <= 1'b0;
        end else begin
            div4_arm <= 1'b1;
            div4_run_n <= div4_arm;
        end

    caiq_ref_watch watch (
        .div4_clk, .rst_n(ref_rst_n), .run_n(div4_run_n),
        .ref_toggle, .ref_open(!closed),
        .hold(watch_hold), .tie(watch_tie), .lor(watch_lor),
        .miss_toggle, .lor_toggle
    );

    caiq_band_counter counter (
        .div4_clk, .run_n(div4_run_n), .window(search_window),
        .count, .done(count_done)
    );

    // back into the reference domain: levels through two flops, events as toggles
    caiq_sync done_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(count_done), .q(count_done_sync));
    caiq_sync hold_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(watch_hold), .q(watch_hold_sync));
    caiq_sync miss_event_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(miss_toggle), .q(miss_sync));
    caiq_sync lor_event_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor_toggle), .q(lor_sync));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            miss_last <= 1'b0;
            lor_last <= 1'b0;
        end else begin
            miss_last <= miss_sync;
            lor_last <= lor_sync;
        end
    assign miss_seen = miss_sync ^ miss_last;
    assign lor_seen = lor_sync ^ lor_last;

    // analog-side outputs; each term is a flop, and the two domains only add holds
    assign hold = !(closed && closed_fall) || watch_hold;
    assign clr = !(closed && closed_fall) || watch_hold;
    assign tie = !(closed && closed_fall) || watch_tie;
    assign lock = locked && closed && !watch_hold;
    assign lol = lol_sticky;
    assign lor = lor_sticky || watch_lor;
    assign band = searching ? search_band : seq_band;
    assign store_code = watch_tie ? held_code
                      : search_probe ? search_probe_code
                      : store_probe ? store_probe_code
                      : held_code;
endmodule
