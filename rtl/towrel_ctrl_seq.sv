// ================================================================
// towrel_ctrl_seq.sv  start-up, loop closing and the relock rule
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_seq #(
    parameter int PRESET_CYCLES = 1500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       search_write,
    input  logic       search_done,
    input  logic       search_end_of_bank,
    input  logic       search_end_miss,
    input  logic       locked,
    input  logic       lol_event,
    input  logic [7:0] relock_units,

    output logic [1:0] state,
    output logic       en,
    output logic       preset,
    output logic       pfd_en,
    output logic       search_start,
    output logic       lol,
    output logic       cal_fail,
    output logic       end_of_bank,
    output logic       restarted
);

    localparam logic [1:0] OFF    = 2'd0;
    localparam logic [1:0] WAIT   = 2'd1;
    localparam logic [1:0] SEARCH = 2'd2;
    localparam logic [1:0] CLOSED = 2'd3;

    logic [10:0] wait_cycles;
    logic [15:0] unlocked_cycles;
    logic        restart_armed;
    logic        locked_before;
    logic        relock_due;

    // at or past the limit, so that a lowered RELOCK acts at once
    assign relock_due = state == CLOSED && !locked &&
                        unlocked_cycles >= {relock_units, 8'd0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= OFF;
            en              <= 1'b0;
            preset          <= 1'b1;
            pfd_en          <= 1'b0;
            search_start    <= 1'b0;
            wait_cycles     <= '0;
            unlocked_cycles <= '0;
            restart_armed   <= 1'b1;
            locked_before   <= 1'b0;
            lol             <= 1'b0;
            cal_fail        <= 1'b0;
            end_of_bank     <= 1'b0;
            restarted       <= 1'b0;
        end else begin
            search_start  <= 1'b0;
            locked_before <= locked;

            // status
            if (locked && !locked_before) begin
                lol           <= 1'b0;
                restart_armed <= 1'b1;
            end else if (lol_event) begin
                lol <= 1'b1;
            end

            if (!enable) begin
                state   <= OFF;
                en      <= 1'b0;
                preset  <= 1'b1;
                pfd_en  <= 1'b0;

            // a write of N or of the search bit: preset, then a new search
            end else if (state == OFF || search_write) begin
                state         <= WAIT;
                en            <= 1'b1;
                preset        <= 1'b1;
                pfd_en        <= 1'b0;
                wait_cycles   <= '0;
                restart_armed <= 1'b1;
                lol           <= 1'b0;
                cal_fail      <= 1'b0;
                end_of_bank   <= 1'b0;
                restarted     <= 1'b0;

            end else begin
                case (state)
                    WAIT: begin
                        wait_cycles <= wait_cycles + 1'b1;
                        if (wait_cycles == 11'(PRESET_CYCLES - 1)) begin
                            state        <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            state           <= CLOSED;
                            preset          <= 1'b0;
                            pfd_en          <= 1'b1;
                            unlocked_cycles <= '0;
                            end_of_bank     <= search_end_of_bank;
                            cal_fail        <= cal_fail || (search_end_of_bank && search_end_miss);
                        end
                    end

                    CLOSED: begin
                        if (locked || lol_event)
                            unlocked_cycles <= '0;
                        else if (!relock_due)
                            unlocked_cycles <= unlocked_cycles + 1'b1;

                        // one automatic restart, none after a search that missed
                        if (relock_due) begin
                            unlocked_cycles <= '0;
                            if (restart_armed && !cal_fail) begin
                                state         <= WAIT;
                                preset        <= 1'b1;
                                pfd_en        <= 1'b0;
                                wait_cycles   <= '0;
                                restart_armed <= 1'b0;
                                restarted     <= 1'b1;
                            end else begin
                                cal_fail <= 1'b1;
                            end
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
