// ================================================================
// towrel_ctrl.sv  control logic of the towrel PLL
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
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
    output logic        cal_fail
);

    localparam int         WIDTH      = 10;
    localparam logic [5:0] START_CODE = 6'd32;
    localparam logic [1:0] SEARCH     = 2'd2;
    localparam logic [1:0] CLOSED     = 2'd3;

    // reset released on REF
    logic ref_rst_n;

    towrel_ctrl_reset reset (.clk, .rst_n, .rst_n_sync(ref_rst_n));

    // registers
    logic             ref_mark, lost_ack, lost;
    logic             enable, search_write;
    logic [3:0] lock_windows, lol_counts;
    logic [7:0] drift_cycles, holdoff_units, relock_units;
    logic [1:0] state;
    logic [5:0] code;
    logic       locked_ref, lol_ref, end_of_bank, restarted;

    towrel_ctrl_regs regs (
        .clk, .rst_n(ref_rst_n), .reg_sel, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
        .locked, .lol, .cal_fail, .end_of_bank, .restarted, .ref_lost(lost), .state, .code,
        .enable, .search_write, .swallow(s), .icode, .lock_windows, .lol_counts,
        .drift_cycles, .holdoff_units, .relock_units
    );

    // FB domain
    logic [WIDTH-1:0] gray;

    towrel_ctrl_fbcount #(.WIDTH(WIDTH)) fbcount (
        .fb, .rst_n, .ref_mark, .lost_ack, .gray, .lost
    );

    // counts, comparators and lock
    logic [WIDTH-1:0] fb_count;
    logic             whi_sync, wlo_sync, lol_event, pfd_en_ref;

    towrel_ctrl_lock #(.WIDTH(WIDTH)) lock (
        .clk, .rst_n(ref_rst_n), .gray, .whi, .wlo, .lost, .closed(pfd_en_ref),
        .lock_windows, .lol_counts, .fb_count, .whi_sync, .wlo_sync, .ref_mark,
        
        .lost_ack, .locked(locked_ref), .lol_event
    );

    // sequence
    logic search_start, search_done, search_end_of_bank, search_end_miss;

    towrel_ctrl_seq seq (
        .clk, .rst_n(ref_rst_n), .enable, .search_write, .search_done, .search_end_of_bank,
        .search_end_miss, .locked(locked_ref), .lol_event, .relock_units, .state, .en,
        .preset, .pfd_en(pfd_en_ref), .search_start, .lol(lol_ref), .cal_fail,
        .end_of_bank, .restarted
    );

    // band search
    logic [5:0] trial_code, best_code;

    towrel_ctrl_search #(.WIDTH(WIDTH)) search (
        .clk, .rst_n(ref_rst_n), .start(search_start), .run(state == SEARCH), .fb_count, .done(search_done), .trial_code, .best_code, .end_of_bank(search_end_of_bank),
        .end_miss(search_end_miss)
    );

    // band code and drift
    logic       load;
    logic [5:0] load_code;

    assign load      = state != CLOSED;
    assign load_code = state != SEARCH ? START_CODE : (search_done ? best_code : trial_code);

    towrel_ctrl_drift drift (
        .clk, .rst_n(ref_rst_n), .load, .load_code, .locked(locked_ref), .whi(whi_sync),
        .wlo(wlo_sync), .drift_cycles, .holdoff_units, .code, .bt, .bf
    );

    // A lost reference stops the pump at once and shows in the status while
    // the reference domain has no clock.
    assign pfd_en   = pfd_en_ref && !lost;
    assign locked   = locked_ref && !lost;
    assign lol      = lol_ref || lost;
    assign vwin_clk = !clk;

endmodule
