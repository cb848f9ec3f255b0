// ================================================================
// ctrl_top.sv  towrel_ctrl with the logic bench's probes
// ================================================================

`timescale 1ns / 1ps

module ctrl_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fb_free,
    input  logic [31:0] fb_half_ps,
    input  logic        whi,
    input  logic        wlo,
    input  logic        reg_sel,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic        en,
    output logic        pfd_en,
    output logic        preset,
    output logic        vwin_clk,
    output logic [14:0] bt,
    output logic [2:0]  bf,
    output logic [3:0]  s,
    output logic [2:0]  icode,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail,
    output logic [30:0] probe
);

    // FB from a clock of set period while the bench coasts through a long
    // loss of REF, where the plant moves by microvolts a microsecond
    logic fb_clock = 1'b0;
    logic fb_in;

    always begin
        wait (fb_free);
        #(fb_half_ps / 1000.0) fb_clock = !fb_clock;
    end
    assign fb_in = fb_free ? fb_clock : fb;

    towrel_ctrl dut (
        .clk, .rst_n, .fb(fb_in), .whi, .wlo, .reg_sel, .reg_write, .reg_addr, .reg_wdata,
        .reg_rdata, .en, .pfd_en, .preset, .vwin_clk, .bt, .bf, .s, .icode, .locked, .lol, .cal_fail
    );

    // every output that the plant reads, in one word
    assign probe = {bt, bf, pfd_en, preset, en, s, icode, locked, lol, cal_fail};

endmodule
