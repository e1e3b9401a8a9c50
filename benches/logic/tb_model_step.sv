`timescale 1ps/1fs

module tb_model_step;
    localparam real PERIOD = 8.0e-9;
    localparam real F_TARGET = 4.0e9;
    localparam real CONTROL_LOW = 0.4;
    localparam real CONTROL_HIGH = 1.3;
    // the transistor deck releases hold well before the divider, and clr 2 ns before
    // the first reference edge
    localparam real HOLD_LEAD = 1.0e-9;
    localparam real CLEAR_LEAD = 2.0e-9;
    // simulated-time limit of the whole run
    localparam real LIMIT_PS = 20.0e6;

    logic ref_clk = 1'b0;
    logic en_bias = 1'b1;
    logic en_vco = 1'b1;
    logic hold = 1'b1;
    logic clr = 1'b1;
    logic tie = 1'b0;
    logic store_clk = 1'b0;
    logic div_rst = 1'b1;
    logic [3:0] band = 4'd0;
    logic [5:0] store_code = 6'd0;
    logic trim_sign = 1'b0;
    logic [5:0] trim_mag = 6'd0;
    logic div_clk, div4_clk, win, cmp;

    caiq_analog analog (
        .ref_clk, .en_bias, .en_vco, .hold, .clr, .tie, .store_clk, .div_rst,
        .band, .store_code, .trim_sign, .trim_mag, .div_clk, .div4_clk, .win, .cmp, .late()
    );

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real delay(real seconds);
        return seconds * 1e12;
    endfunction

    always @(analog.pfd_pairs)
        if (analog.pfd_pairs > 0)
            $display("pair %.15e %.15e", analog.u_pfd.t_ref, analog.u_pfd.t_div);

    initial begin
        #(LIMIT_PS);
        $fatal(1, "tb_model_step: simulated-time limit reached after %0d pairs", analog.pfd_pairs);
    end

    // the model's own 4 GHz point in the band, by bisection on its tuning curve
    function automatic real lock_point(logic [3:0] code);
        real low, high, middle;
        low = CONTROL_LOW;
        high = CONTROL_HIGH;
        if (!(analog.u_oscillator.tuning(code, low) < F_TARGET && analog.u_oscillator.tuning(code, high) > F_TARGET))
            $fatal(1, "tb_model_step: band %0d does not tune through %g Hz", code, F_TARGET);
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (analog.u_oscillator.tuning(code, middle) < F_TARGET) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    initial begin
        int code, pairs, trim;
        real offset, start_error, vlock, first_ref, trim_lead;
        string parameters;

        if (!$value$plusargs("params=%s", parameters)) $fatal(1, "tb_model_step: no +params=FILE");
        if (!$value$plusargs("band=%d", code) || code < 0 || code > 15) $fatal(1, "tb_model_step: no +band=0..15");
        if (!$value$plusargs("offset=%f", offset)) $fatal(1, "tb_model_step: no +offset=VOLTS");
        if (!$value$plusargs("start=%f", start_error)) $fatal(1, "tb_model_step: no +start=SECONDS");
        if (!$value$plusargs("pairs=%d", pairs) || pairs < 2) $fatal(1, "tb_model_step: no +pairs=N");
        if (!$value$plusargs("trim=%d", trim) || trim < -63 || trim > 63) $fatal(1, "tb_model_step: no +trim=-63..63");
        if (!$value$plusargs("trim_lead=%f", trim_lead) || trim_lead < 0.0)
            $fatal(1, "tb_model_step: no +trim_lead=SECONDS");
        band = code;

        wait (analog.u_bias.osc_ok === 1'b1);
        #(delay(PERIOD));

        // both filter nodes at rest, moved from the lock point as the transistor run's are
        vlock = lock_point(band);
        analog.u_filter.advance(now());
        analog.u_filter.vctrl = vlock + offset;
        analog.u_filter.vc1 = vlock + offset;
        #(delay(HOLD_LEAD));
        hold = 1'b0;
        #(delay(HOLD_LEAD));

        // the reference is placed on the divider's first edge, which the filter at rest
        // and the cleared detector leave where the divider predicts it at release; the
        // release falls between two oscillator steps, because at a step's own instant
        // the prediction can read the new phase with the old step time
        @(analog.u_oscillator.tick);
        #(delay(analog.u_oscillator.step / 2.0));
        div_rst = 1'b0;
        #1;
        first_ref = analog.u_divider.first_rise - start_error;
        if (first_ref - CLEAR_LEAD <= now())
            $fatal(1, "tb_model_step: the first divided edge comes too soon after the release");
        $display("preset %.9e %.9e %.15e", vlock, vlock + offset, first_ref);
        $display("case step %.15e", first_ref);

        // the trim's current starts as long before the first reference edge as the
        // transistor run's hold release, or at once when that is already past
        if (delay(first_ref - trim_lead) > $realtime)
            #(delay(first_ref - trim_lead) - $realtime);
        trim_sign = trim > 0;
        trim_mag = trim < 0 ? -trim : trim;
        #(delay(first_ref - CLEAR_LEAD) - $realtime);
        clr = 1'b0;

        fork
            for (int k = 0; ; k++) begin
                #(delay(first_ref + k * PERIOD) - $realtime);
                ref_clk = 1'b1;
                #(delay(PERIOD / 2.0));
                ref_clk = 1'b0;
            end
        join_none
        wait (analog.pfd_pairs >= pairs);
        #(delay(PERIOD / 4.0));
        $display("end step %.15e", now());
        $display("done");
        $finish(0);
    end
endmodule
