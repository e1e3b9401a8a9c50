`timescale 1ps/1fs

module tb_model_figures;
    localparam real PERIOD = 8.0e-9;
    localparam real RETIME_CYCLES = 2.0;
    localparam int PHASES = 4;
    localparam real PM_AMPLITUDE = 20e-12;
    localparam int PM_SETTLE = 100;
    localparam int PM_SAMPLES = 250;
    localparam real PI = 3.14159265358979;
    localparam real LOCK_LIMIT = 10e-12;
    localparam int QUIET_PAIRS = 32;
    // simulated-time limit of the whole run
    localparam real LIMIT_PS = 200.0e6;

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

    caiq_logic dut (.*);

    caiq_analog analog (
        .ref_clk, .en_bias, .en_vco, .hold, .clr, .tie, .store_clk, .div_rst,
        .band, .store_code, .div_clk, .div4_clk, .win, .cmp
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

    // lock and then enough pairs within the limit for the settled figure
    task automatic end_case(real limit_us);
        real start;
        start = $realtime;
        while (!(lock === 1'b1 && quiet >= QUIET_PAIRS) && $realtime - start < limit_us * 1e6) #1000;
        if (!(lock === 1'b1 && quiet >= QUIET_PAIRS))
            $fatal(1, "tb_model_figures: %s not settled within %.1f us", open_case, limit_us);
        $display("end %s %.15e", open_case, now());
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
    // the model's oscillator keeps it through a stop, so the release meets the same phase
    // every time; a real start has any phase, so the phase is moved by part of the 2 GHz
    // retiming period before each release
    task automatic move_phase(int k, int count);
        #(delay(20e-9));
        analog.u_oscillator.phase += k * RETIME_CYCLES / count;
    endtask

    task automatic cold_start(real target, string name);
        rst_n = 1'b0;
        park = 1'b0;
        set_period(32.0 / target);
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        begin_case(name, now());
        end_case(20.0);
    endtask

    initial begin
        #(LIMIT_PS);
        $fatal(1, "tb_model_figures: simulated-time limit reached in %s", open_case);
    end

    initial begin
        real pm_hz;
        string parameters;

        if (!$value$plusargs("params=%s", parameters))
            $fatal(1, "tb_model_figures: no +params=FILE");
        cycles(2);

        // cold starts, the nominal target last
        cold_start(4.0e9 * 0.985, "cold_low");
        cold_start(4.0e9 * 1.015, "cold_high");
        cold_start(4.0e9, "cold_nominal");
        while (dut.cal_done !== 1'b1) cycles(1);

        // wakes after a long park
        for (int k = 0; k < PHASES; k++) begin
            park = 1'b1;
            cycles(500);
            move_phase(k, PHASES);
            @(negedge ref_clk);
            park = 1'b0;
            begin_case($sformatf("wake_%0d", k), now());
            end_case(3.0);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping in lock
        for (int k = 0; k < PHASES; k++) begin
            @(negedge ref_clk);
            drop = 40;
            move_phase(k, PHASES);
            wait (drop == 0);
            @(posedge ref_clk);
            begin_case($sformatf("dropout_lock_%0d", k), returned);
            end_case(3.0);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping as park is entered
        for (int k = 0; k < 2; k++) begin
            @(negedge ref_clk);
            park = 1'b1;
            drop = 40;
            move_phase(2 * k + 1, PHASES);
            wait (drop == 0);
            cycles(20);
            @(negedge ref_clk);
            park = 1'b0;
            begin_case($sformatf("dropout_park_%0d", k), now());
            end_case(3.0);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
        end

        // reference stopping in the store's conversion after a relock
        for (int k = 0; k < 2; k++) begin
            park = 1'b1;
            cycles(50);
            @(negedge ref_clk);
            park = 1'b0;
            @(posedge lock);
            wait_converting();
            drop = 30;
            move_phase(2 * k + 1, PHASES);
            wait (drop == 0);
            @(posedge ref_clk);
            begin_case($sformatf("dropout_conversion_%0d", k), returned);
            end_case(3.0);
            while (dut.cal_done !== 1'b1) cycles(1);
            cycles(64);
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
