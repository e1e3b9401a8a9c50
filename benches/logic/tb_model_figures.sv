`timescale 1ps/1fs

module tb_model_figures;
    import caiq_model_pkg::get;

    localparam real PERIOD = 8.0e-9;
    // each relock releases the divider at both ends of its landing sawtooth, a thousandth
    // of the retime period inside them so that rounding cannot carry it over the edge
    localparam int PHASES = 2;
    localparam real RELEASE_INSIDE = 0.001;
    localparam real PM_AMPLITUDE = 20e-12;
    localparam int PM_SETTLE = 100;
    localparam int PM_SAMPLES = 250;
    localparam real PI = 3.14159265358979;
    localparam real LOCK_LIMIT = 10e-12;
    localparam int QUIET_PAIRS = 32;
    // a case that has held lock this long without its pairs staying within the limit
    // has settled outside it, so it ends there; the trim's walk of 31 steps from lock
    // fits inside it
    localparam real UNSETTLED_US = 4.5;
    // a park or dropout at first lock comes two windows into the trim's walk, after its
    // hold of 125 cycles, so that a part-walked code is what the interruption keeps
    localparam int FIRST_LOCK_CYCLES = 157;
    localparam real COLD_LIMIT_US = 20.0;
    localparam real RELOCK_LIMIT_US = 3.0;
    // the loop's settling, the store's conversion and tracking after the lock point moves
    localparam int PLACE_CYCLES = 600;
    // simulated-time limit of the whole run
    localparam real LIMIT_PS = 2.0e9;

    logic ref_clk = 1'b0;
    logic rst_n = 1'b0;
    logic park = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic lock, lol, lor, cal_fail;
    logic div_clk, div4_clk, cmp;
    wire win;
    logic en_bias, en_vco, hold, clr, tie, store_clk, div_rst;
    logic [3:0] band;
    logic [5:0] store_code;
    logic late, trim_sign;
    logic [5:0] trim_mag;

    caiq_logic dut (.*);

    caiq_analog analog (
        .ref_clk, .en_bias, .en_vco, .hold, .clr, .tie, .store_clk, .div_rst,
        .band, .store_code, .trim_sign, .trim_mag, .div_clk, .div4_clk, .win, .cmp, .late
    );

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real delay(real seconds);
        return seconds * 1e12;
    endfunction

    // reference: edge k at base + k period + pm_amplitude sin(2 pi pm_frequency k period)
    real period = PERIOD, base = 0.0, pm_amplitude = 0.0, pm_frequency = 0.0;
    real returned = 0.0;
    int edge_count = 0;
    int drop = 0;

    function automatic real ref_edge(int k);
        return base + k * period + pm_amplitude * $sin(2.0 * PI * pm_frequency * k * period);
    endfunction

    initial begin
        real next;
        bit dropped;
        next = ref_edge(1);
        dropped = 0;
        forever begin
            #(delay(next) - $realtime);
            edge_count++;
            if (drop > 0) begin
                drop--;
                dropped = 1;
            end else begin
                if (dropped) returned = now();
                dropped = 0;
                ref_clk = 1'b1;
                #(delay(period / 2.0));
                ref_clk = 1'b0;
            end
            // changes made by now apply from the next edge
            #1;
            next = ref_edge(edge_count + 1);
        end
    end

    // a new period takes effect from the last edge
    task automatic set_period(real value);
        @(negedge ref_clk);
        base = ref_edge(edge_count);
        edge_count = 0;
        period = value;
    endtask

    // log
    always @(analog.pfd_pairs)
        if (analog.pfd_pairs > 0)
            $display("pair %.15e %.15e", analog.u_pfd.t_ref, analog.u_pfd.t_div);

    always @(band)
        if (!$isunknown(band)) $display("band %.6e %0d", now(), band);

    function automatic int trim_code;
        return trim_sign ? int'(trim_mag) : -int'(trim_mag);
    endfunction

    always @(trim_sign or trim_mag)
        if (!$isunknown({trim_sign, trim_mag})) $display("trim %.6e %0d", now(), trim_code());

    real cal_rose = -1.0;

    always @(dut.cal_done)
        if (!$isunknown(dut.cal_done)) begin
            $display("cal %.6e %0d", now(), dut.cal_done);
            if (dut.cal_done) cal_rose = now();
        end

    string open_case;

    task automatic begin_case(string name, real start);
        open_case = name;
        $display("case %s %.15e", name, start);
    endtask

    // a run of pairs within the limit
    int quiet = 0;
    always @(analog.pfd_pairs)
        if (analog.pfd_pairs > 0)
            quiet = (analog.phase_error <= LOCK_LIMIT && analog.phase_error >= -LOCK_LIMIT) ? quiet + 1 : 0;

    function automatic real kvco(logic [3:0] code, real volts);
        return (analog.u_oscillator.tuning(code, volts + 1e-3) - analog.u_oscillator.tuning(code, volts - 1e-3)) / 2e-3;
    endfunction

    // lock and then enough pairs within the limit for the settled figure, and the trim's
    // first settling over, so that its walk counts too; a case that does not settle ends
    // as unsettled
    task automatic end_case(real limit_us);
        real start, locked_since;
        bit settled;
        start = $realtime;
        locked_since = -1.0;
        settled = 0;
        while ($realtime - start < limit_us * 1e6) begin
            settled = lock === 1'b1 && quiet >= QUIET_PAIRS;
            if (settled && dut.cal_done === 1'b1) break;
            if (lock !== 1'b1) locked_since = -1.0;
            else if (locked_since < 0.0) locked_since = $realtime;
            else if (!settled && $realtime - locked_since > UNSETTLED_US * 1e6) break;
            #1000;
        end
        $display("end %s %.15e %s", open_case, now(), settled ? "settled" : "unsettled");
        @(negedge ref_clk);
        $display("lock %s %0d %.6f %.6e", open_case, band, analog.vctrl, kvco(band, analog.vctrl));
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_converting;
        real start;
        start = $realtime;
        while (!(dut.store.mode == 2'd1 && dut.store.bit_index == 3'd3) && $realtime - start < 2.0e6) #1000;
        if (!(dut.store.mode == 2'd1)) $fatal(1, "tb_model_figures: no conversion after the relock");
    endtask

    // in lock the oscillator's phase at a reference edge repeats from case to case, and
    // the model's oscillator keeps it through a stop, so the release would meet the same
    // phase every time; a real start has any phase, so while the divider is held the phase
    // at each reference edge is set to release_at of the retime period, and the edge that
    // releases the divider meets that phase
    real release_at = -1.0;

    always @(posedge ref_clk)
        if (release_at >= 0.0 && div_rst === 1'b1 && analog.u_oscillator.frequency > 0.0) begin : place_release
            real retime, now_phase;
            retime = get("div_retime_cycles");
            now_phase = analog.u_oscillator.phase
                        + analog.u_oscillator.frequency * (now() - analog.u_oscillator.phase_time);
            analog.u_oscillator.phase += ($floor(now_phase / retime) + release_at) * retime - now_phase;
        end

    // a count window meets div4_clk at any phase in a real search, but here each window's
    // phase follows from the last; the reference is moved earlier by counter_shift of a
    // div4_clk period before every window, half at each of two edges to keep the reference
    // low for 2 ns or more
    real counter_shift = 0.0;

    always @(posedge ref_clk)
        if (counter_shift > 0.0 && dut.search.phase == 2'd1 && dut.search.timer == 8'd0
                && analog.u_oscillator.frequency > 0.0) begin : shift_window
            real shift;
            shift = counter_shift * 16.0 / analog.u_oscillator.frequency / 2.0;
            repeat (2) begin
                @(negedge ref_clk);
                base -= shift;
            end
        end

    // the oscillator is stopped in reset, so its phase at the divider's first release,
    // and with it the band counter's phase, is set here as a fraction of the chain's period
    task automatic cold_start(real target, real fraction, real counter, string name);
        rst_n = 1'b0;
        park = 1'b0;
        counter_shift = counter;
        set_period(32.0 / target);
        cycles(4);
        analog.u_oscillator.phase = fraction * get("div_retime_cycles");
        @(negedge ref_clk);
        rst_n = 1'b1;
        begin_case(name, now());
        end_case(COLD_LIMIT_US);
        counter_shift = 0.0;
    endtask

    // moves the lock point to fraction of a store step above the code below it, by the
    // reference's period, and waits for the store to track it
    task automatic place_lock(real fraction);
        real zero, step, volts;
        int code;
        zero = get("store_zero");
        step = get("store_step");
        @(negedge ref_clk);
        code = $rtoi($floor((analog.vctrl - zero) / step));
        volts = zero + (code + fraction) * step;
        set_period(32.0 / analog.u_oscillator.tuning(band, volts));
        cycles(PLACE_CYCLES);
        if (lock !== 1'b1 || dut.cal_done !== 1'b1)
            $fatal(1, "tb_model_figures: no lock after the lock point moved to %.4f V", volts);
        @(negedge ref_clk);
        $display("placed %.3f %.6f %0d %.6f", fraction, volts, dut.held_code,
                 (analog.vctrl - zero - dut.held_code * step) / step);
    endtask

    // reset at the nominal reference, released on a falling edge; start is the release
    task automatic cold_reset(output real start);
        rst_n = 1'b0;
        park = 1'b0;
        set_period(PERIOD);
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        start = $realtime;
    endtask

    // a cold start interrupted at first lock, before the trim's first settling ends, by a
    // park or by the reference stopping; the case runs from the wake or the reference's return
    task automatic first_lock(string how, string name);
        real start;
        cold_reset(start);
        while (lock !== 1'b1 && $realtime - start < COLD_LIMIT_US * 1e6) #1000;
        if (lock !== 1'b1) $fatal(1, "tb_model_figures: no first lock before %s", name);
        cycles(FIRST_LOCK_CYCLES);
        @(negedge ref_clk);
        $display("interrupt %s %.15e %0d %0d", name, now(), dut.cal_done, trim_code());
        release_at = RELEASE_INSIDE;
        if (how == "park") begin
            park = 1'b1;
            cycles(500);
            @(negedge ref_clk);
            park = 1'b0;
            begin_case(name, now());
        end else begin
            drop = 40;
            wait (drop == 0);
            @(posedge ref_clk);
            begin_case(name, returned);
        end
        end_case(COLD_LIMIT_US);
        while (dut.cal_done !== 1'b1 && $realtime - start < 2.0 * COLD_LIMIT_US * 1e6) cycles(1);
        release_at = -1.0;
    endtask

    // a cold start parked on the cycle that cal_done rises, and its wake timed as the
    // relocks' are
    task automatic park_at_cal(int phase, string name);
        real start;
        cold_reset(start);
        while (dut.cal_done !== 1'b1 && $realtime - start < COLD_LIMIT_US * 1e6) @(posedge ref_clk);
        if (dut.cal_done !== 1'b1) $fatal(1, "tb_model_figures: no cal_done before %s", name);
        @(negedge ref_clk);
        park = 1'b1;
        $display("interrupt %s %.15e %0d %0d", name, now(), dut.cal_done, trim_code());
        release_at = phase == 0 ? RELEASE_INSIDE : 1.0 - RELEASE_INSIDE;
        cycles(500);
        @(negedge ref_clk);
        park = 1'b0;
        begin_case(name, now());
        end_case(RELOCK_LIMIT_US);
        release_at = -1.0;
    endtask

    task automatic relocks(string suffix);
        // wakes after a long park
        for (int k = 0; k < PHASES; k++) begin
            park = 1'b1;
            release_at = k == 0 ? RELEASE_INSIDE : 1.0 - RELEASE_INSIDE;
            cycles(500);
            @(negedge ref_clk);
            park = 1'b0;
            begin_case($sformatf("wake%s_%0d", suffix, k), now());
            end_case(RELOCK_LIMIT_US);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping in lock
        for (int k = 0; k < PHASES; k++) begin
            @(negedge ref_clk);
            drop = 40;
            release_at = k == 0 ? RELEASE_INSIDE : 1.0 - RELEASE_INSIDE;
            wait (drop == 0);
            @(posedge ref_clk);
            begin_case($sformatf("dropout_lock%s_%0d", suffix, k), returned);
            end_case(RELOCK_LIMIT_US);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping as park is entered
        for (int k = 0; k < PHASES; k++) begin
            @(negedge ref_clk);
            park = 1'b1;
            drop = 40;
            release_at = k == 0 ? RELEASE_INSIDE : 1.0 - RELEASE_INSIDE;
            wait (drop == 0);
            cycles(20);
            @(negedge ref_clk);
            park = 1'b0;
            begin_case($sformatf("dropout_park%s_%0d", suffix, k), now());
            end_case(RELOCK_LIMIT_US);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping in the store's conversion after a relock
        for (int k = 0; k < PHASES; k++) begin
            park = 1'b1;
            cycles(50);
            @(negedge ref_clk);
            park = 1'b0;
            @(posedge lock);
            wait_converting();
            drop = 30;
            release_at = k == 0 ? RELEASE_INSIDE : 1.0 - RELEASE_INSIDE;
            wait (drop == 0);
            @(posedge ref_clk);
            begin_case($sformatf("dropout_conversion%s_%0d", suffix, k), returned);
            end_case(RELOCK_LIMIT_US);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end
    endtask

    initial begin
        #(LIMIT_PS);
        $fatal(1, "tb_model_figures: simulated-time limit reached in %s", open_case);
    end

    initial begin
        real pm_hz, target, fraction, counter, wander_us;
        int count;
        string parameters, how;

        if (!$value$plusargs("params=%s", parameters))
            $fatal(1, "tb_model_figures: no +params=FILE");
        cycles(2);
        $display("trim %.6e %0d", now(), trim_code());

        // cold starts, each given as +coldK=HZ and +phaseK=FRACTION
        for (int k = 0; ; k++) begin
            if (!$value$plusargs($sformatf("cold%0d=%%f", k), target)) break;
            if (!$value$plusargs($sformatf("phase%0d=%%f", k), fraction)) fraction = 0.0;
            if (!$value$plusargs($sformatf("counter%0d=%%f", k), counter)) counter = 0.0;
            cold_start(target, fraction, counter, $sformatf("cold_%0d", k));
        end

        // in lock after the last cold start, for the trim's wander from its cal_done
        if ($value$plusargs("wander_us=%f", wander_us)) begin
            while (dut.cal_done !== 1'b1) cycles(1);
            while (now() < cal_rose + wander_us * 1e-6 + 2.0 * period) cycles(1);
            $display("wander %.15e %.15e", cal_rose, now());
        end

        // parks and dropouts at first lock, each given as +first_lockK=park|dropout
        for (int k = 0; ; k++) begin
            if (!$value$plusargs($sformatf("first_lock%0d=%%s", k), how)) break;
            if (how != "park" && how != "dropout") $fatal(1, "tb_model_figures: +first_lock%0d=%s", k, how);
            first_lock(how, $sformatf("first_%s_%0d", how, k));
        end

        // parks on the cycle that cal_done rises, one at each end of the landing sawtooth
        if ($value$plusargs("park_at_cal=%d", count))
            for (int k = 0; k < count; k++)
                park_at_cal(k, $sformatf("wake_cal_%0d", k));

        // relocks with the lock point at each +fractionK of a store step
        for (int k = 0; ; k++) begin
            if (!$value$plusargs($sformatf("fraction%0d=%%f", k), fraction)) break;
            while (dut.cal_done !== 1'b1) cycles(1);
            place_lock(fraction);
            relocks($sformatf("_f%0d", k));
        end

        // phase modulation in lock
        for (int k = 0; ; k++) begin
            if (!$value$plusargs($sformatf("pm%0d=%%f", k), pm_hz)) break;
            @(negedge ref_clk);
            base = ref_edge(edge_count);
            edge_count = 0;
            pm_frequency = pm_hz;
            pm_amplitude = PM_AMPLITUDE;
            cycles(PM_SETTLE);
            @(negedge ref_clk);
            $display("pm %.9e %.15e", pm_hz, now());
            cycles(PM_SAMPLES + 2);
            pm_amplitude = 0.0;
        end
        $display("done");
        $finish(0);
    end
endmodule
