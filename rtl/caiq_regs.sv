module caiq_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic       lock,
    input  logic       lol_set,
    input  logic       lor_set,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic [3:0] band_in_use,
    input  logic       trim_sign,
    input  logic [5:0] trim_mag,

    output logic       enable,
    output logic       park,
    output logic       recal,
    output logic       band_override,
    output logic [3:0] band_code,
    output logic       lol_sticky,
    output logic       lor_sticky
);
    localparam logic [3:0] CTRL = 4'd0, BAND = 4'd1, STATUS = 4'd2, CODE = 4'd3, TRIM = 4'd4;

    wire write_ctrl = reg_we && reg_addr == CTRL;
    wire write_status = reg_we && reg_addr == STATUS;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable <= 1'b1;
            park <= 1'b0;
            recal <= 1'b0;
            band_override <= 1'b0;
            band_code <= 4'd0;
            lol_sticky <= 1'b0;
            lor_sticky <= 1'b0;
        end else begin
            recal <= write_ctrl && reg_wdata[2];
            if (write_ctrl) begin
                enable <= reg_wdata[0];
                park <= reg_wdata[1];
                band_override <= reg_wdata[3];
            end
            if (reg_we && reg_addr == BAND)
                band_code <= reg_wdata[3:0];

            // a new event wins over a clearing write in the same cycle
            if (lol_set)
                lol_sticky <= 1'b1;
            else if (write_status && reg_wdata[1])
                lol_sticky <= 1'b0;
            if (lor_set)
                lor_sticky <= 1'b1;
            else if (write_status && reg_wdata[2])
                lor_sticky <= 1'b0;
        end

    always_comb
        case (reg_addr)
            CTRL: reg_rdata = {4'd0, band_override, recal, park, enable};
            BAND: reg_rdata = {4'd0, band_code};
            STATUS: reg_rdata = {3'd0, cal_fail, cal_done, lor_sticky, lol_sticky, lock};
            CODE: reg_rdata = {4'd0, band_in_use};
            TRIM: reg_rdata = {1'b0, trim_sign, trim_mag};
            default: reg_rdata = 8'd0;
        endcase
endmodule
