`timescale 1ns/1ps

module tb_reset;
    logic ref_clk = 1'b0;
    logic rst_n;
    logic park = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic reg_we = 1'b0;
    logic div4_clk = 1'b0;
    logic win = 1'b0;
    logic cmp = 1'b0;
    logic late = 1'b0;
    logic [7:0] reg_rdata;
    logic lock, lol, lor, cal_fail;
    logic en_bias, en_vco, hold, clr, tie, store_clk, div_rst;
    logic [3:0] band;
    logic [5:0] store_code;
    logic trim_sign;
    logic [5:0] trim_mag;

    caiq_logic dut (.*);

    always #4 ref_clk = !ref_clk;

    localparam int OUTPUTS = 16;
    bit unknown [OUTPUTS];

    function automatic bit bad(input logic [7:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic sample;
        unknown[0] |= bad(reg_rdata, 8);
        unknown[1] |= bad(lock, 1);
        unknown[2] |= bad(lol, 1);
        unknown[3] |= bad(lor, 1);
        unknown[4] |= bad(cal_fail, 1);
        unknown[5] |= bad(en_bias, 1);
        unknown[6] |= bad(en_vco, 1);
        unknown[7] |= bad(band, 4);
        unknown[8] |= bad(hold, 1);
        unknown[9] |= bad(clr, 1);
        unknown[10] |= bad(tie, 1);
        unknown[11] |= bad(store_code, 6);
        unknown[12] |= bad(store_clk, 1);
        unknown[13] |= bad(div_rst, 1);
        unknown[14] |= bad(trim_sign, 1);
        unknown[15] |= bad(trim_mag, 6);
    endtask

    initial begin
        int count;
        // asynchronous reset before the first clock edge, then after a few cycles of reset
        // and of release
        #1;
        rst_n = 1'b0;
        #1;
        sample();
        #40;
        for (int addr = 0; addr < 16; addr++) begin
            reg_addr = addr[3:0];
            #1;
            sample();
        end
        rst_n = 1'b1;
        #40;
        for (int addr = 0; addr < 16; addr++) begin
            reg_addr = addr[3:0];
            #1;
            sample();
        end
        count = 0;
        foreach (unknown[i])
            count += unknown[i];
        $display("reset_unknown_outputs = %0d", count);
        $finish(0);
    end
endmodule
