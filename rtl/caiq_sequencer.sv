module caiq_sequencer #(
    parameter int BIAS_CYCLES = 24,
    parameter int VCO_CYCLES = 24,
    // en_vco rises as the wake begins. The oscillator's and divider's start from en with
    // the bias running is 64.3 ns at ss, 1.71 V, -40 C (bench model at slow,
    // divider_start_crossing_ns); a wake with its codes kept releases the divider after
    // WAKE_CYCLES and ALIGN_CYCLES, 96 ns, 1.49 times over, while a wake into a search
    // releases it after WAKE_CYCLES alone, 64 ns, which at that crossing may cost the
    // search's first window a count or two
    parameter int WAKE_CYCLES = 8,
    parameter int ALIGN_CYCLES = 4,
    parameter int PARK_CYCLES = 4,
    parameter int RETURN_CYCLES = 4
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       park,
    input  logic       recal,
    input  logic       band_override,
    input  logic [3:0] band_code,

    input  logic       search_found,
    input  logic       search_failed,
    input  logic [3:0] search_band,
    input  logic       lock,
    input  logic       converted,
    input  logic       trim_settled,
    input  logic       miss_event,
    input  logic       lor_event,
    input  logic       watch_hold,

    output logic       en_bias,
    output logic       en_vco,
    output logic       div_rst,
    output logic       closed,
    output logic       watch_on,
    output logic       searching,
    output logic       search_start,
    output logic       store_preset,
    output logic       store_run,
    output logic       convert,
    output logic [3:0] band,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       trim_restart
);
    typedef enum logic [3:0] {
        OFF, BIAS, VCO, SEARCH, ALIGN, CLOSED, FAIL, PARKING, PARKED, WAKE, RETURN
    } state_t;

    state_t state, next;
    logic [5:0] timer;
    logic timer_reset, locked_before, stored;

    wire elapsed_bias = timer == BIAS_CYCLES - 1;
    wire elapsed_vco = timer == VCO_CYCLES - 1;
    wire elapsed_wake = timer == WAKE_CYCLES - 1;
    wire elapsed_align = timer == ALIGN_CYCLES - 1;
    wire elapsed_park = timer == PARK_CYCLES - 1;
    wire elapsed_return = timer == RETURN_CYCLES - 1;
    wire relock = cal_done && !recal;
    wire codes_ready = band_override || relock;

    always_comb begin
        next = state;
        case (state)
            OFF:     if (enable) next = BIAS;
            BIAS:    if (elapsed_bias) next = VCO;
            VCO:     if (elapsed_vco && band_override) next = ALIGN;
                     else if (elapsed_vco) next = SEARCH;
            SEARCH:  if (search_found) next = ALIGN;
                     else if (search_failed) next = FAIL;
            ALIGN:   if (elapsed_align) next = CLOSED;
            CLOSED:  if (miss_event || lor_event) next = RETURN;
                     else if (recal && band_override) next = ALIGN;
                     else if (recal) next = SEARCH;
            FAIL:    ;
            PARKING: if (elapsed_park) next = PARKED;
            PARKED:  if (!park) next = WAKE;
            WAKE:    if (elapsed_wake && codes_ready) next = ALIGN;
                     else if (elapsed_wake) next = SEARCH;
            RETURN:  if (watch_hold) next = RETURN;
                     else if (elapsed_return && codes_ready) next = ALIGN;
                     else if (elapsed_return) next = SEARCH;
            default: next = OFF;
        endcase

        if (state != OFF && state != BIAS) begin
            if (park && state != PARKING && state != PARKED && state != WAKE)
                next = PARKING;
            if (recal && (state == FAIL || state == ALIGN || state == RETURN)) begin
                if (band_override)
                    next = ALIGN;
                else
                    next = SEARCH;
            end
        end
        if (!enable)
            next = OFF;
    end

    always_comb begin
        timer_reset = next != state;
        // a return waits for the watch to release, then counts
        if (state == RETURN && watch_hold)
            timer_reset = 1'b1;
        // recal restarts a search already running
        if (state == SEARCH && recal)
            timer_reset = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            en_bias <= 1'b0;
            en_vco <= 1'b0;
            div_rst <= 1'b1;
            closed <= 1'b0;
            watch_on <= 1'b0;
            searching <= 1'b0;
            search_start <= 1'b0;
            store_preset <= 1'b0;
            store_run <= 1'b0;
            convert <= 1'b0;
            band <= 4'd7;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            locked_before <= 1'b0;
            stored <= 1'b0;
            trim_restart <= 1'b1;
        end else begin
            state <= next;
            timer <= timer_reset ? '0 : timer + 1'b1;

            en_bias <= next != OFF;
            en_vco <= next != OFF && next != BIAS && next != PARKED;
            div_rst <= !(next == SEARCH || next == CLOSED || next == RETURN);
            closed <= next == CLOSED;
            watch_on <= next == SEARCH || next == CLOSED || next == RETURN;
            searching <= next == SEARCH;

            // each entry into the search, and a recal within it, starts it over
            search_start <= next == SEARCH && (state != SEARCH || recal);
            store_preset <= next == SEARCH || (next == ALIGN && band_override && !relock);

            locked_before <= lock && next == CLOSED;
            store_run <= lock && next == CLOSED;
            convert <= lock && !locked_before && next == CLOSED;

            if (next == SEARCH && searching)
                band <= search_band;
            if (state == SEARCH && search_found)
                band <= search_band;
            if (next == ALIGN && band_override && !relock)
                band <= band_code;

            // calibrated once the store has converted and the trim's first settling has
            // ended, so that a park or dropout before then calibrates again
            trim_restart <= !enable || recal || next == SEARCH;
            if (!enable || recal || next == SEARCH) begin
                cal_done <= 1'b0;
                stored <= 1'b0;
            end else if (state == CLOSED) begin
                if (converted)
                    stored <= 1'b1;
                if ((stored || converted) && trim_settled)
                    cal_done <= 1'b1;
            end

            if (!enable || recal || next == SEARCH)
                cal_fail <= 1'b0;
            else if (state == SEARCH && search_failed)
                cal_fail <= 1'b1;
        end
endmodule
