// ================================================================
// towrel_ctrl_search.sv  band search by FB counts
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_search #(
    parameter int WIDTH       = 10,
    parameter int HOLD_CYCLES = 160,
    parameter int COUNT       = 256,
    parameter int END_MISS    = 51
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             run,
    input  logic [WIDTH-1:0] fb_count,

    output logic             done,
    output logic [5:0]       trial_code,
    output logic [5:0]       best_code,
    output logic             end_of_bank,
    output logic             end_miss
);

    localparam logic [5:0] CODE_MAX = 6'd63;

    logic             busy;
    logic [8:0]       cycle;
    logic [WIDTH-1:0] count_start;
    logic             quarter_phase;
    logic [3:0]       bit_mask;
    logic [3:0]       base;
    logic [WIDTH:0]   error;
    logic [WIDTH:0]   magnitude;
    logic [WIDTH:0]   best_magnitude;
    logic             best_fast;
    logic             best_valid;
    logic             counted;
    logic [3:0]       base_next;
    logic             closer;

    // count over 256 cycles after a hold of 160
    assign counted   = cycle == 9'(HOLD_CYCLES + COUNT - 1);
    assign error     = {1'b0, fb_count - count_start} - (WIDTH+1)'(COUNT);
    assign magnitude = error[WIDTH] ? -error : error;
    assign base_next = error[WIDTH] ? base : base | bit_mask;
    assign closer    = !best_valid || magnitude < best_magnitude;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            cycle          <= '0;
            count_start    <= '0;
            quarter_phase  <= 1'b0;
            bit_mask       <= 4'b1000;
            base           <= '0;
            trial_code     <= 6'd32;
            best_code      <= 6'd32;
            best_magnitude <= '0;
            best_fast      <= 1'b0;
            best_valid     <= 1'b0;
            end_of_bank    <= 1'b0;
            end_miss       <= 1'b0;
        end else begin
            done <= 1'b0;

            // leaving the search state drops a search in progress
            if (!run) begin
                busy       <= 1'b0;
                trial_code <= 6'd32;
            end else if (start) begin
                busy          <= 1'b1;
                cycle         <= '0;
                quarter_phase <= 1'b0;
                bit_mask      <= 4'b1000;
                base          <= '0;
                trial_code    <= 6'd32;
                best_valid    <= 1'b0;
                end_of_bank   <= 1'b0;
                end_miss      <= 1'b0;
            end else if (busy) begin
                cycle <= cycle + 1'b1;
                if (cycle == 9'(HOLD_CYCLES - 1))
                    count_start <= fb_count;

                if (counted) begin
                    cycle <= '0;

                    // binary over the coarse units, a count at or over target is too fast
                    if (!quarter_phase) begin
                        base     <= base_next;
                        bit_mask <= bit_mask >> 1;
                        if (bit_mask == 4'b0001) begin
                            quarter_phase <= 1'b1;
                            trial_code    <= {base_next, 2'b00};
                        end else begin
                            trial_code    <= {base_next | (bit_mask >> 1), 2'b00};
                        end

                    // quarter steps toward slower codes while too fast
                    end else begin
                        if (closer) begin
                            best_valid     <= 1'b1;
                            best_magnitude <= magnitude;
                            best_code      <= trial_code;
                            best_fast      <= !error[WIDTH];
                        end
                        if (!error[WIDTH] && error != '0 && trial_code != CODE_MAX &&
                            trial_code != {base, 2'b00} + 6'd4) begin
                            trial_code <= trial_code + 1'b1;
                        end else begin
                            busy       <= 1'b0;
                            done       <= 1'b1;
                            trial_code <= 6'd32;
                            if (closer) begin
                                end_of_bank <= (trial_code == 6'd0 && error[WIDTH]) ||
                                               (trial_code == CODE_MAX && !error[WIDTH] && error != '0);
                                end_miss    <= magnitude > (WIDTH+1)'(END_MISS);
                            end else begin
                                end_of_bank <= (best_code == 6'd0 && !best_fast) ||
                                               (best_code == CODE_MAX && best_fast && best_magnitude != '0);
                                end_miss    <= best_magnitude > (WIDTH+1)'(END_MISS);
                            end
                            if (closer)
                                best_code <= trial_code;
                        end
                    end
                end
            end
        end
    end

endmodule
