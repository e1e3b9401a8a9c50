`timescale 1ps/1fs

module tb_logic;
    localparam real NOMINAL_HZ = 4.0e9;
    localparam real SEARCH_VOLTS = 0.35 + 22.0 / 63.0;
    localparam real STORE_STEP = 1.0 / 63.0;
    // simulated-time limit of the whole bench
    localparam real LIMIT_PS = 600.0e6;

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

    // reference with dropped edges
    real half_period = 0.5e12 * 32.0 / NOMINAL_HZ;
    int drop = 0;

    initial
        forever begin
            #(half_period);
            if (drop > 0) begin
                drop--;
                #(half_period);
            end else begin
                ref_clk = 1'b1;
                #(half_period);
                ref_clk = 1'b0;
            end
        end

    // bookkeeping
    int failures = 0;
    int case_failures = 0;
    string case_name = "start";
    int no_band_case = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s at %0.1f ns: %s", case_name, $realtime / 1000.0, what);
        end
    endtask

    // fast holds and the widest net dn pulse of each case; only a reference that stops
    // with the loop closed may raise the fast hold
    int holds_before = 0;
    bit holds_allowed = 1'b0;
    real widest_dn = 0.0;

    always @(analog.pfd_pairs)
        if (analog.pfd_pairs > 0 && -analog.phase_error > widest_dn)
            widest_dn = -analog.phase_error;

    function automatic int case_holds;
        return analog.u_pfd.fast_holds - holds_before;
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        holds_before = analog.u_pfd.fast_holds;
        holds_allowed = 1'b0;
        widest_dn = 0.0;
        $display("case %s", name);
        $fflush();
    endtask

    task automatic end_case;
        check(holds_allowed || case_holds() == 0,
              $sformatf("%0d fast holds with the reference running", case_holds()));
        $display("widest net dn pulse %0.0f ps, %0d fast holds, trim code %0d", widest_dn * 1e12, case_holds(),
                 trim_code());
        $display("case %s: %s at %0.1f us", case_name, case_failures == 0 ? "pass" : "FAIL",
                 $realtime / 1e6);
        $fflush();
    endtask

    // trim code and its reversals since the last restart of the watch
    function automatic int trim_code;
        return trim_sign ? int'(trim_mag) : -int'(trim_mag);
    endfunction

    int last_code = 0;
    int last_direction = 0;
    int code_steps = 0;
    real first_reversal = -1.0;

    always @(trim_sign or trim_mag) begin : trim_watch
        int code, direction;
        code = trim_code();
        if (code != last_code) begin
            direction = code > last_code ? 1 : -1;
            if (last_direction != 0 && direction != last_direction && first_reversal < 0.0)
                first_reversal = $realtime;
            last_direction = direction;
            last_code = code;
            code_steps++;
        end
    end

    task automatic watch_trim;
        last_code = trim_code();
        last_direction = 0;
        code_steps = 0;
        first_reversal = -1.0;
    endtask

    // protocol monitors, active in every case
    int cycles_since_release = 0;
    int search_starts = 0;
    int windows = 0;
    bit lock_seen = 1'b0;
    bit lol_seen = 1'b0;

    always @(posedge ref_clk) begin
        cycles_since_release++;
        if (dut.search_start)
            search_starts++;
        if (lock)
            lock_seen = 1'b1;
        if (lol)
            lol_seen = 1'b1;
    end

    always @(posedge dut.search_window)
        windows++;

    always @(negedge clr) begin
        cycles_since_release = 0;
        check(ref_clk === 1'b0, "clr released off the falling reference edge");
        check(analog.u_pfd.up === 1'b0 && analog.u_pfd.dn === 1'b0,
              "a phase detector output high at clr release");
        #1;
        check(hold === 1'b0 && tie === 1'b0, "hold or tie still high after clr release");
        check(div_rst === 1'b0, "clr released with the divider in reset");
    end

    always @(negedge div_rst)
        check(ref_clk === 1'b1, "div_rst released away from the rising reference edge");

    always @(posedge lock)
        check(cycles_since_release >= 64,
              $sformatf("lock %0d cycles after clr release", cycles_since_release));

    always @(lock or hold or clr or tie or cal_fail) begin
        #1;
        if (lock === 1'b1)
            check(hold === 1'b0 && clr === 1'b0 && tie === 1'b0, "lock high with the loop open");
        if (cal_fail === 1'b1)
            check(lock === 1'b0 && hold === 1'b1, "cal_fail with lock high or the pump enabled");
    end

    initial begin
        #(LIMIT_PS);
        $display("watchdog: simulated time limit of %0.0f us reached in case %s",
                 LIMIT_PS / 1.0e6, case_name);
        $fatal(1, "watchdog");
    end

    // helpers
    function automatic real period_ps;
        return 2.0 * half_period;
    endfunction

    function automatic real tuning(input int code, input real volts);
        return analog.u_oscillator.tuning(code[3:0], volts);
    endfunction

    function automatic int expected_band(input real target_hz);
        for (int code = 0; code < 16; code++)
            if (tuning(code, SEARCH_VOLTS) <= target_hz)
                return code;
        return 15;
    endfunction

    function automatic real vset(input int code);
        return 0.35 + code * STORE_STEP;
    endfunction

    task automatic cycles(input int count);
        #(count * period_ps());
    endtask

    task automatic set_target(input real target_hz);
        half_period = 0.5e12 * 32.0 / target_hz;
    endtask

    task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = addr;
        #1;
        data = reg_rdata;
    endtask

    task automatic reset_logic;
        rst_n = 1'b0;
        park = 1'b0;
        reg_we = 1'b0;
        drop = 0;
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        lock_seen = 1'b0;
        lol_seen = 1'b0;
        search_starts = 0;
        windows = 0;
        watch_trim();
    endtask

    // polls every nanosecond, so that it also runs out while the reference is stopped
    typedef enum {LOCK, CAL_DONE, CAL_FAIL, CONVERTING} event_t;

    task automatic wait_for(input event_t what, input real limit_ns, output bit reached);
        real start;
        start = $realtime;
        reached = 1'b0;
        while ($realtime - start < limit_ns * 1000.0) begin
            case (what)
                LOCK: reached = lock === 1'b1;
                CAL_DONE: reached = dut.cal_done === 1'b1;
                CAL_FAIL: reached = cal_fail === 1'b1;
                CONVERTING: reached = dut.store.mode == 2'd1 && dut.store.bit_index == 3'd3;
                default: $fatal(1, "wait_for: unknown condition");
            endcase
            if (reached)
                break;
            #1000;
        end
    endtask

    // cal_done waits for the trim's first settling: its hold after lock, a short walk, a
    // hold and a few tracked steps, each a hold and a window
    function automatic real cal_limit_ns;
        return 2000.0 + 6.0 * (dut.trim.HOLD_CYCLES + 16.0) * period_ps() / 1000.0;
    endfunction

    task automatic lock_checks(input real target_hz, input int want_band);
        bit done;
        check(band == want_band, $sformatf("band %0d, expected %0d", band, want_band));
        check(analog.phase_error < 0.5e-9 && analog.phase_error > -0.5e-9,
              $sformatf("phase error %0.3f ns at lock", analog.phase_error * 1e9));
        check(analog.f_vco > target_hz * 0.999 && analog.f_vco < target_hz * 1.001,
              $sformatf("oscillator at %0.4f GHz for %0.4f GHz", analog.f_vco / 1e9, target_hz / 1e9));
        wait_for(CAL_DONE, cal_limit_ns(), done);
        check(done, "no conversion after lock");
        // vctrl still settles when the conversion ends, and tracking follows it
        if (done)
            check(analog.vctrl > vset(dut.held_code) - 2.0 * STORE_STEP
                  && analog.vctrl < vset(dut.held_code) + 3.0 * STORE_STEP,
                  $sformatf("held code %0d for vctrl %0.4f V", dut.held_code, analog.vctrl));
    endtask

    task automatic cold_start(input real target_hz, input string name);
        bit reached;
        real start;
        int want;
        logic [7:0] code_reg;
        begin_case(name);
        set_target(target_hz);
        reset_logic();
        start = $realtime;
        want = expected_band(target_hz);
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock within 12 us");
        if (reached) begin
            check($realtime - start < 8.0e6,
                  $sformatf("cold start took %0.2f us", ($realtime - start) / 1e6));
            // a band up to one count (1/256) above the target can count as the target
            if (want > 0 && band == want - 1 && tuning(want - 1, SEARCH_VOLTS) < target_hz * 257.0 / 256.0)
                want = want - 1;
            lock_checks(target_hz, want);
            reg_read(4'd3, code_reg);
            check(code_reg == {4'd0, band}, "CODE does not read the band in use");
        end
        check(search_starts == 1, $sformatf("%0d searches in a cold start", search_starts));
        end_case();
    endtask

    task automatic no_band(input real target_hz, input string name, output bit clean);
        bit reached;
        logic [7:0] status;
        begin_case(name);
        set_target(target_hz);
        reset_logic();
        wait_for(CAL_FAIL, 14000.0, reached);
        check(reached, "cal_fail not set");
        cycles(64);
        check(!lock_seen, "lock asserted");
        check(hold === 1'b1 && clr === 1'b1, "pump not held after the failed search");
        reg_read(4'd2, status);
        check(status[4] && !status[3] && !status[0], $sformatf("STATUS %02h after a failed search", status));
        clean = reached && !lock_seen && hold === 1'b1 && status[4];
        end_case();
    endtask

    // from lock with codes held
    task automatic settle_in_lock;
        bit reached;
        set_target(NOMINAL_HZ);
        if (!(lock === 1'b1 && dut.cal_done === 1'b1 && rst_n === 1'b1)) begin
            reset_logic();
            wait_for(LOCK, 12000.0, reached);
            check(reached, "no lock before the case");
            wait_for(CAL_DONE, cal_limit_ns(), reached);
            check(reached, "no conversion before the case");
        end
    endtask

    // search step 1 to 4 by the width of the range left, 5 for an end band's recount
    function automatic int search_step;
        if (dut.search.recount)
            return 5;
        case (dut.search.high - dut.search.low)
            15: return 1;
            7: return 2;
            3: return 3;
            default: return 4;
        endcase
    endfunction

    task automatic wait_step(input int step);
        while (!(dut.search.phase == 2'd2 && search_step() == step))
            @(posedge ref_clk);
        // well inside the window
        cycles(40);
    endtask

    task automatic park_in_search;
        bit reached;
        int starts;
        begin_case("park at every search step");
        set_target(NOMINAL_HZ);
        reset_logic();
        for (int step = 1; step <= 4; step++) begin
            wait_step(step);
            starts = search_starts;
            park = 1'b1;
            cycles(8);
            check(en_vco === 1'b0 && hold === 1'b1 && clr === 1'b1 && tie === 1'b1,
                  $sformatf("not parked with the loop held and tied in step %0d", step));
            cycles(40);
            park = 1'b0;
            cycles(20);
            check(search_starts == starts + 1,
                  $sformatf("the search did not start over after a park in step %0d", step));
        end
        wait_for(LOCK, 8000.0, reached);
        check(reached, "no lock after the last wake");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        end_case();
    endtask

    task automatic loss_in_search;
        bit reached;
        int starts;
        begin_case("reference loss at every search step");
        set_target(NOMINAL_HZ);
        reset_logic();
        for (int step = 1; step <= 4; step++) begin
            wait_step(step);
            if (step == 1)
                starts = search_starts;
            drop = 20;
            cycles(6);
            check(hold === 1'b1 && tie === 1'b1 && lor === 1'b1,
                  $sformatf("reference loss not flagged in step %0d", step));
            cycles(20);
            check(search_step() == 1 && dut.search.phase != 2'd0,
                  $sformatf("the search did not start over after a loss in step %0d", step));
        end
        wait_for(LOCK, 8000.0, reached);
        check(reached, "no lock after the last loss");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        check(dut.lor_sticky === 1'b1, "lor not kept in STATUS");
        check(search_starts == starts, "the sequencer started a second search");
        end_case();
    endtask

    task automatic dropout_in_search(input int step, input int missing, input string name);
        bit reached;
        int starts, first;
        begin_case(name);
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_step(step);
        starts = search_starts;
        first = windows;
        drop = missing;
        cycles(missing + 8);
        if (missing > 1)
            check(search_step() == 1, "the search did not start over after the dropout");
        else
            check(search_step() == step, "the search left the step of the missed edge");
        wait_for(LOCK, 8000.0, reached);
        check(reached, "no lock after the dropout");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        if (missing > 1)
            check(dut.lor_sticky === 1'b1, "lor not kept in STATUS");
        else begin
            check(dut.lor_sticky === 1'b0, "one missed edge flagged as loss of reference");
            // the window with the missed edge is counted again
            check(windows - first == 4 - step + 1,
                  $sformatf("%0d windows after the missed edge", windows - first));
        end
        check(search_starts == starts, "the sequencer started a second search");
        end_case();
    endtask

    task automatic reference_stop_in_lock;
        bit reached;
        real held_volts;
        int starts, code;
        begin_case("reference stopping in lock");
        settle_in_lock();
        holds_allowed = 1'b1;
        holds_before = analog.u_pfd.fast_holds;
        starts = search_starts;
        code = dut.held_code;
        held_volts = analog.vctrl;
        drop = 40;
        cycles(6);
        check(case_holds() == 1, $sformatf("%0d fast holds at the first missed edge", case_holds()));
        check(hold === 1'b1 && clr === 1'b1 && tie === 1'b1 && lor === 1'b1 && lock === 1'b0,
              "loss of reference not held, tied and flagged");
        check(store_code == code, "vctrl not tied to the tracked code");
        // the relock starts from vctrl within half a step of the tracked code
        cycles(33);
        $display("vctrl %0.4f V at the return, tracked code %0d (%0.4f V), %0.4f V at the loss",
                 analog.vctrl, code, vset(code), held_volts);
        check(analog.vctrl > vset(code) - 0.5 * STORE_STEP && analog.vctrl < vset(code) + 0.5 * STORE_STEP,
              $sformatf("vctrl %0.4f V at the return, tracked code %0d (%0.4f V), %0.4f V at the loss",
                        analog.vctrl, code, vset(code), held_volts));
        wait_for(LOCK, 3000.0, reached);
        check(reached, "no relock after the reference returned");
        check(search_starts == starts, "a search ran on the reference's return");
        check(dut.cal_done === 1'b1, "cal_done lost");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        end_case();
    endtask

    task automatic park_and_wake(output bit relocked);
        park = 1'b1;
        cycles(20);
        check(en_vco === 1'b0 && lock === 1'b0 && tie === 1'b1, "not parked");
        cycles(30);
        park = 1'b0;
        wait_for(LOCK, 3000.0, relocked);
        check(relocked, "no relock after the wake");
    endtask

    task automatic reference_stop_in_conversion;
        bit reached;
        int starts, code;
        begin_case("reference stopping in a conversion");
        settle_in_lock();
        starts = search_starts;
        code = dut.held_code;
        park_and_wake(reached);
        wait_for(CONVERTING, 1000.0, reached);
        check(reached, "no conversion after the relock");
        holds_allowed = 1'b1;
        drop = 30;
        cycles(6);
        check(tie === 1'b1 && store_code == code, "vctrl not tied to the held code in a conversion");
        wait_for(LOCK, 3000.0, reached);
        check(reached, "no relock after the reference returned");
        check(search_starts == starts, "a search ran on the reference's return");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        end_case();
    endtask

    task automatic park_lock_timing;
        bit reached;
        int starts;
        begin_case("lock through park and wake, LOL low");
        settle_in_lock();
        starts = search_starts;
        lol_seen = 1'b0;
        repeat (3) begin
            park_and_wake(reached);
            if (reached)
                lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        end
        check(!lol_seen && dut.lol_sticky === 1'b0, "lol set through park");
        check(search_starts == starts, "a search ran at a wake");
        end_case();
    endtask

    // wide cycles forced on win: three in a block of 16 keep lock, four lose it
    task automatic loss_of_lock_case;
        bit reached;
        logic [7:0] status;
        begin_case("loss of lock");
        settle_in_lock();
        @(posedge ref_clk);
        repeat (3) begin
            @(negedge ref_clk);
            force win = 1'b1;
            @(negedge ref_clk);
            release win;
            cycles(1);
        end
        cycles(20);
        check(lock === 1'b1 && lol === 1'b0, "three wide cycles lost lock");
        repeat (4) begin
            @(negedge ref_clk);
            force win = 1'b1;
            @(negedge ref_clk);
            release win;
        end
        cycles(2);
        check(lock === 1'b0 && lol === 1'b1, "four wide cycles in 16 kept lock");
        reg_read(4'd2, status);
        check(status[1] && !status[0], $sformatf("STATUS %02h after loss of lock", status));
        wait_for(LOCK, 2000.0, reached);
        check(reached, "no lock again after loss of lock");
        reg_write(4'd2, 8'h02);
        reg_read(4'd2, status);
        check(!status[1] && lol === 1'b0, "lol not cleared by writing 1");
        end_case();
    endtask

    task automatic landing_sweep;
        bit reached;
        real nominal, nominal_first, delay_now, landing;
        begin_case("divided edge over its landing range");
        settle_in_lock();
        nominal = analog.u_divider.chain_delay;
        nominal_first = analog.u_divider.first;
        for (int offset = -250; offset <= 250; offset += 125) begin
            // a negative chain delay would schedule edges before their cause, so an early
            // landing takes one 4 GHz cycle off the count and adds it to the delay
            delay_now = nominal + offset * 1e-12;
            analog.u_divider.first = nominal_first;
            if (delay_now < 0.0) begin
                analog.u_divider.first = nominal_first - 1.0;
                delay_now = delay_now + 250e-12;
            end
            analog.u_divider.chain_delay = delay_now;
            park = 1'b1;
            cycles(50);
            park = 1'b0;
            @(posedge analog.pfd_pairs);
            landing = analog.phase_error * 1e12;
            check(landing < offset + 260.0 && landing > offset - 260.0,
                  $sformatf("first divided edge %0.0f ps from the reference at offset %0d ps",
                            landing, offset));
            wait_for(LOCK, 3000.0, reached);
            check(reached, $sformatf("no relock at landing offset %0d ps", offset));
        end
        analog.u_divider.chain_delay = nominal;
        analog.u_divider.first = nominal_first;
        park_and_wake(reached);
        end_case();
    endtask

    task automatic override_case;
        bit reached;
        int starts;
        logic [7:0] code_reg;
        begin_case("band override");
        settle_in_lock();
        starts = search_starts;
        reg_write(4'd1, 8'h08);
        reg_write(4'd0, 8'h0d);
        cycles(2);
        check(lock === 1'b0 && dut.cal_done === 1'b0, "lock or cal_done kept through recal");
        wait_for(LOCK, 3000.0, reached);
        check(reached, "no lock in the override band");
        check(search_starts == starts, "a search ran with the override");
        if (reached)
            lock_checks(NOMINAL_HZ, 8);
        reg_read(4'd3, code_reg);
        check(code_reg == 8'h08, $sformatf("CODE %02h in the override band", code_reg));
        end_case();
    endtask

    // from the override band back to the searched one
    task automatic recal_case;
        bit reached;
        int starts;
        logic [7:0] status;
        begin_case("recal");
        settle_in_lock();
        starts = search_starts;
        reg_write(4'd0, 8'h05);
        cycles(2);
        check(trim_mag == 6'd0, $sformatf("trim code %0d kept through recal", trim_code()));
        reg_read(4'd2, status);
        check(!status[3] && !status[0], $sformatf("STATUS %02h after recal", status));
        reg_read(4'd0, status);
        check(status == 8'h01, $sformatf("CTRL %02h after recal", status));
        wait_for(LOCK, 8000.0, reached);
        check(reached, "no lock after recal");
        check(search_starts == starts + 1, "recal ran no search");
        if (reached)
            lock_checks(NOMINAL_HZ, expected_band(NOMINAL_HZ));
        end_case();
    endtask

    task automatic disable_case;
        int starts;
        begin_case("disable and enable");
        settle_in_lock();
        reg_write(4'd0, 8'h00);
        cycles(2);
        check(en_bias === 1'b0 && en_vco === 1'b0 && lock === 1'b0 && hold === 1'b1 && tie === 1'b1,
              "not powered down");
        check(dut.cal_done === 1'b0, "cal_done kept through disable");
        cycles(20);
        starts = search_starts;
        reg_write(4'd0, 8'h01);
        cycles(2);
        check(en_bias === 1'b1 && en_vco === 1'b0, "no bias first after enable");
        cycles(60);
        check(en_vco === 1'b1 && search_starts == starts + 1, "no cold start after enable");
        end_case();
    endtask

    task automatic register_case;
        logic [7:0] data;
        begin_case("registers");
        reset_logic();
        reg_read(4'd0, data);
        check(data == 8'h01, $sformatf("CTRL reset value %02h", data));
        reg_read(4'd1, data);
        check(data == 8'h00, $sformatf("BAND reset value %02h", data));
        reg_read(4'd2, data);
        check(data == 8'h00, $sformatf("STATUS reset value %02h", data));
        reg_write(4'd1, 8'hfa);
        reg_read(4'd1, data);
        check(data == 8'h0a, $sformatf("BAND reads %02h after writing fa", data));
        reg_read(4'd7, data);
        check(data == 8'h00, "an unused address reads non-zero");
        reg_write(4'd1, 8'h00);

        // sticky bits: set lor in the search, then clear by writing 1
        wait_step(1);
        drop = 10;
        cycles(14);
        reg_read(4'd2, data);
        check(data[2] && !data[1], $sformatf("STATUS %02h after a loss of reference", data));
        reg_write(4'd2, 8'h02);
        reg_read(4'd2, data);
        check(data[2], "writing lol's bit cleared lor");
        reg_write(4'd2, 8'h04);
        reg_read(4'd2, data);
        check(!data[2] && !lor, "lor not cleared by writing 1");
        end_case();
    endtask

    // the trim's own cases: the arbiter's offset moved so that the settled code lies
    // near a chosen one, which places it anywhere in the range without another block
    localparam real TRIM_WALK_NS = 16.0 * 8.0 * 64.0;
    localparam int WINDOW = 16;

    // the walk and the tracking back after it: two holds and up to three tracked steps
    function automatic real trim_walk_limit_ns;
        return TRIM_WALK_NS * 1.3 + 5.0 * (dut.trim.HOLD_CYCLES + WINDOW) * period_ps() / 1000.0;
    endfunction
    real arb_nominal;

    function automatic real trim_step_s;
        real icp;
        icp = (analog.u_pump.up_current(analog.vctrl) + analog.u_pump.dn_current(analog.vctrl)) / 2.0;
        return analog.u_trim.step * period_ps() * 1e-12 / icp;
    endfunction

    // arbiter offset that settles the trim near code at the present lock point, from the
    // model's own untrimmed offset there
    function automatic real offset_for(input int code);
        real untrimmed;
        untrimmed = analog.u_pump.static_offset(analog.vctrl, analog.u_filter.leakage, period_ps() * 1e-12);
        return untrimmed - code * trim_step_s();
    endfunction

    task automatic settled_checks(input int want, input real arb_offset);
        real sum;
        int count;
        check(trim_code() >= want - 2 && trim_code() <= want + 2,
              $sformatf("trim settled at code %0d, expected %0d", trim_code(), want));
        check(first_reversal >= 0.0 && first_reversal <= $realtime,
              "cal_done set before the trim's first reversal");
        sum = 0.0;
        count = 0;
        repeat (64) begin
            @(analog.pfd_pairs);
            sum += analog.phase_error;
            count++;
        end
        check(sum / count - arb_offset < 1.5 * trim_step_s() && sum / count - arb_offset > -1.5 * trim_step_s(),
              $sformatf("settled phase error %0.2f ps with the arbiter's offset at %0.2f ps",
                        sum / count * 1e12, arb_offset * 1e12));
        $display("trim code %0d, settled phase error %0.2f ps, arbiter offset %0.2f ps, step %0.3f ps",
                 trim_code(), sum / count * 1e12, arb_offset * 1e12, trim_step_s() * 1e12);
    endtask

    // a cold start in which the trim walks to near code, then settles
    task automatic trim_range(input int code, input string name);
        bit reached;
        real arb_offset, locked_at;
        logic [7:0] trim_reg;
        begin_case(name);
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock");
        locked_at = $realtime;
        arb_offset = offset_for(code);
        analog.u_arbiter.offset = arb_offset;
        check(trim_code() == 0, $sformatf("trim code %0d at first lock after reset", trim_code()));
        wait_for(CAL_DONE, trim_walk_limit_ns(), reached);
        check(reached, "no end of the trim's first settling");
        if (reached) begin
            check(code_steps >= (code > 0 ? code : -code),
                  $sformatf("cal_done after %0d trim steps", code_steps));
            $display("cal_done %0.2f us after lock", ($realtime - locked_at) / 1e6);
            settled_checks(code, arb_offset);
            reg_read(4'd4, trim_reg);
            check(trim_reg == {1'b0, trim_sign, trim_mag}, $sformatf("TRIM reads %02h", trim_reg));
        end
        analog.u_arbiter.offset = arb_nominal;
        end_case();
    endtask

    // park or dropout at first lock, before the trim's first settling ends
    task automatic trim_first_lock(input bit dropout, input string name);
        bit reached;
        int starts, code, kept;
        real arb_offset;
        begin_case(name);
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock");
        code = 24;
        arb_offset = offset_for(code);
        analog.u_arbiter.offset = arb_offset;
        cycles(dut.trim.HOLD_CYCLES + WINDOW * 8);
        kept = trim_code();
        check(dut.cal_done === 1'b0 && kept > 3 && kept < code - 3,
              $sformatf("trim code %0d, cal_done %b before the interruption", kept, dut.cal_done));
        starts = search_starts;
        if (dropout) begin
            holds_allowed = 1'b1;
            drop = 40;
            cycles(45);
        end else begin
            park = 1'b1;
            cycles(50);
            check(trim_code() == kept, $sformatf("trim code %0d in park, %0d before", trim_code(), kept));
            park = 1'b0;
        end
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock after the interruption");
        check(search_starts == starts + 1, "the next closing did not calibrate again");
        check(trim_code() == kept, $sformatf("trim code %0d at the new lock, %0d kept", trim_code(), kept));
        check(dut.cal_done === 1'b0, "cal_done set at the new lock");
        watch_trim();
        wait_for(CAL_DONE, trim_walk_limit_ns(), reached);
        check(reached, "no end of the new first settling");
        if (reached)
            settled_checks(code, arb_offset);
        analog.u_arbiter.offset = arb_nominal;
        end_case();
    endtask

    // park after the first settling: the code and cal_done are kept and no search runs
    task automatic trim_kept;
        bit reached;
        int starts, code;
        real arb_offset;
        begin_case("trim code kept through park after settling");
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock");
        arb_offset = offset_for(-12);
        analog.u_arbiter.offset = arb_offset;
        wait_for(CAL_DONE, trim_walk_limit_ns(), reached);
        check(reached, "no end of the trim's first settling");
        code = trim_code();
        check(code >= -14 && code <= -10, $sformatf("trim code %0d settled, expected -12", code));
        starts = search_starts;
        park = 1'b1;
        cycles(50);
        check(trim_code() == code, $sformatf("trim code %0d in park, %0d before", trim_code(), code));
        park = 1'b0;
        wait_for(LOCK, 3000.0, reached);
        check(reached, "no relock after the wake");
        check(trim_code() == code, $sformatf("trim code %0d at the relock, %0d before", trim_code(), code));
        check(dut.cal_done === 1'b1, "cal_done lost through park");
        check(search_starts == starts, "a search ran at the wake");
        analog.u_arbiter.offset = arb_nominal;
        end_case();
    endtask

    // time of each trim step since the list was last cleared
    real step_times[$];
    // decisions driven in place of the arbiter's
    logic late_driven = 1'b0;

    always @(trim_sign or trim_mag)
        if (rst_n === 1'b1) step_times.push_back($realtime);

    function automatic real cycles_between(input real from, input real to);
        return (to - from) / period_ps();
    endfunction

    // the arbiter's decisions are ignored for the hold after lock, even when unanimous
    task automatic trim_hold_after_lock;
        bit reached;
        real locked_at;
        begin_case("trim holds off after lock");
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock");
        locked_at = $realtime;
        step_times.delete();
        late_driven = 1'b1;
        force dut.late = late_driven;
        cycles(dut.trim.HOLD_CYCLES + 3 * WINDOW + 2);
        check(step_times.size() >= 2, $sformatf("%0d trim steps after the hold", step_times.size()));
        if (step_times.size() >= 2) begin
            check(cycles_between(locked_at, step_times[0]) > dut.trim.HOLD_CYCLES,
                  $sformatf("first trim step %0.1f cycles after lock", cycles_between(locked_at, step_times[0])));
            check(cycles_between(step_times[0], step_times[1]) < WINDOW + 0.5,
                  $sformatf("walking steps %0.1f cycles apart", cycles_between(step_times[0], step_times[1])));
        end
        $display("first trim step %0.1f cycles after lock",
                 step_times.size() > 0 ? cycles_between(locked_at, step_times[0]) : -1.0);
        release dut.late;
        end_case();
    endtask

    // a walk stopped by a disagreeing window, then tracked steps each after a hold, and the
    // reversal that ends the first settling with no step after it
    task automatic trim_hold_after_step;
        bit reached;
        int code, tracked;
        real walked_at;
        begin_case("trim holds off after each tracked step");
        set_target(NOMINAL_HZ);
        reset_logic();
        wait_for(LOCK, 12000.0, reached);
        check(reached, "no lock");
        late_driven = 1'b1;
        force dut.late = late_driven;
        cycles(dut.trim.HOLD_CYCLES + 4 * WINDOW + 2);
        code = trim_code();
        check(code >= 3, $sformatf("trim code %0d after four walking windows", code));
        step_times.delete();
        walked_at = $realtime;
        late_driven = 1'b0;
        cycles(3 * (dut.trim.HOLD_CYCLES + WINDOW) + WINDOW);
        tracked = step_times.size();
        check(tracked == 2 || tracked == 3, $sformatf("%0d tracked steps", tracked));
        if (tracked >= 2) begin
            check(cycles_between(walked_at, step_times[0]) > dut.trim.HOLD_CYCLES + WINDOW,
                  $sformatf("first tracked step %0.1f cycles after the walk",
                            cycles_between(walked_at, step_times[0])));
            check(cycles_between(step_times[0], step_times[1]) > dut.trim.HOLD_CYCLES + WINDOW - 0.5,
                  $sformatf("tracked steps %0.1f cycles apart", cycles_between(step_times[0], step_times[1])));
        end
        check(dut.cal_done === 1'b0, "cal_done set before a reversal");
        code = trim_code();
        step_times.delete();
        late_driven = 1'b1;
        wait_for(CAL_DONE, 2.0 * (dut.trim.HOLD_CYCLES + WINDOW) * period_ps() / 1000.0, reached);
        check(reached, "no end of the first settling at the reversal");
        check(step_times.size() == 1 && trim_code() == code + 1,
              $sformatf("%0d steps to code %0d at the reversal from %0d", step_times.size(), trim_code(), code));
        cycles(4 * WINDOW);
        check(step_times.size() == 1, "the trim stepped after its first settling");
        release dut.late;
        end_case();
    endtask

    // once settled the code stays put in lock, on the model's decisions and on windows
    // that dither about the settled point
    task automatic trim_stays_put;
        bit reached;
        int code;
        begin_case("settled trim code stays put in lock");
        settle_in_lock();
        code = trim_code();
        step_times.delete();
        cycles(500);
        force dut.late = late_driven;
        for (int window = 0; window < 500 / WINDOW; window++) begin
            late_driven = window % 2 == 0;
            cycles(WINDOW);
        end
        for (int cycle = 0; cycle < 500; cycle++) begin
            late_driven = cycle % 3 == 0;
            cycles(1);
        end
        release dut.late;
        check(step_times.size() == 0 && trim_code() == code,
              $sformatf("%0d trim steps over 12 us in lock, code %0d from %0d", step_times.size(), trim_code(), code));
        check(lock === 1'b1 && dut.cal_done === 1'b1, "lock or cal_done lost");
        end_case();
    endtask

    initial begin
        bit above, below;
        real top_hz;
        string parameters;

        if (!$value$plusargs("params=%s", parameters))
            $fatal(1, "tb_logic: no +params=FILE");
        cycles(2);
        arb_nominal = analog.u_arbiter.offset;

        register_case();
        cold_start(NOMINAL_HZ, "cold start at 4.0 GHz");
        cold_start(NOMINAL_HZ * 0.985, "cold start at -1.5%");
        cold_start(NOMINAL_HZ * 1.015, "cold start at +1.5%");

        top_hz = tuning(0, 1.3);
        no_band(top_hz * 1.02, "no band, target above the top", above);
        no_band(tuning(15, 0.4) * 0.98, "no band, target below the bottom", below);
        cold_start(top_hz * 0.9995, "target 0.05% short of the top");
        no_band_case = above && below;

        park_in_search();
        loss_in_search();
        dropout_in_search(2, 10, "ten-cycle dropout in search step 2");
        dropout_in_search(4, 1, "one missed edge in search step 4");

        reference_stop_in_lock();
        reference_stop_in_conversion();
        park_lock_timing();
        loss_of_lock_case();
        landing_sweep();
        override_case();
        recal_case();
        disable_case();

        trim_range(58, "trim's first settling to the top of its range");
        trim_range(-58, "trim's first settling to the bottom of its range");
        trim_first_lock(1'b0, "park at first lock, before the trim settles");
        trim_first_lock(1'b1, "reference dropout at first lock, before the trim settles");
        trim_kept();
        trim_hold_after_lock();
        trim_hold_after_step();
        trim_stays_put();

        $display("failures = %0d", failures);
        $display("no_band_case = %0d", no_band_case);
        $finish(0);
    end
endmodule
