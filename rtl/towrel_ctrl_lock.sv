// ================================================================
// towrel_ctrl_lock.sv  FB count, window sampling and lock detection
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_lock #(
    parameter int WIDTH  = 10,
    parameter int WINDOW = 32
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    input  logic             whi,
    input  logic             wlo,
    input  logic             lost,
    input  logic             closed,
    input  logic [3:0]       lock_windows,
    input  logic [3:0]       lol_counts,

    output logic [WIDTH-1:0] fb_count,
    output logic             whi_sync,
    output logic             wlo_sync,
    output logic             ref_mark,
    output logic             lost_ack,
    output logic             locked,
    output logic             lol_event
);

    // sampled on REF's falling edge, where FB and the comparators are still
    logic [WIDTH-1:0] gray_meta, gray_sync;
    logic             lost_event;
    logic [1:0]       whi_meta, wlo_meta, lost_meta;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            whi_meta  <= 2'b00;
            wlo_meta  <= 2'b00;
            lost_meta <= 2'b00;
            ref_mark  <= 1'b0;
        end else begin
            gray_meta <= gray;
            whi_meta  <= {whi_meta[0], whi};
            wlo_meta  <= {wlo_meta[0], wlo};
            lost_meta <= {lost_meta[0], lost};
            ref_mark  <= !ref_mark;
        end
    end
    assign whi_sync = whi_meta[1];
    assign wlo_sync = wlo_meta[1];

    // The count's second stage takes REF's rising edge, half a period after
    // the first, so that the Gray decode and the search's arithmetic behind
    // it get a whole period.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gray_sync <= '0;
        else
            gray_sync <= gray_meta;
    end

    // Gray to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : binary
        assign fb_count[bit_index] = ^(gray_sync >> bit_index);
    end

    // handshake of a lost reference
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lost_ack <= 1'b0;
        else
            lost_ack <= lost_meta[1];
    end
    assign lost_event = lost_meta[1] && !lost_ack;

    // windows of 32 reference cycles
    logic [4:0]       window_cycle;
    logic [WIDTH-1:0] window_start;
    logic             window_clean;
    logic [3:0]       good_windows;
    logic [WIDTH-1:0] difference;
    logic [WIDTH-1:0] distance;
    logic             window_end;

    assign window_end = window_cycle == 5'(WINDOW - 1);
    assign difference = fb_count - window_start - WIDTH'(WINDOW);
    assign distance   = difference[WIDTH-1] ? -difference : difference;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_cycle <= '0;
            window_start <= '0;
            window_clean <= 1'b1;
            good_windows <= '0;
            locked       <= 1'b0;
            lol_event    <= 1'b0;
        end else if (!closed || lost_event) begin
            window_cycle <= '0;
            window_start <= fb_count;
            window_clean <= 1'b1;
            good_windows <= '0;
            locked       <= 1'b0;
            lol_event    <= lost_event && closed;
        end else begin
            window_cycle <= window_cycle + 1'b1;
            window_clean <= window_clean && !whi_sync && !wlo_sync;
            lol_event    <= 1'b0;
            if (window_end) begin
                window_start <= fb_count;
                window_clean <= 1'b1;
                if (distance == '0 && window_clean && !whi_sync && !wlo_sync) begin
                    if (good_windows != 4'hf)
                        good_windows <= good_windows + 1'b1;
                    if (good_windows + 1'b1 >= lock_windows)
                        locked <= 1'b1;
                end else begin
                    good_windows <= '0;
                end
                if (locked && distance >= WIDTH'(lol_counts)) begin
                    locked    <= 1'b0;
                    lol_event <= 1'b1;
                end
            end
        end
    end

endmodule
