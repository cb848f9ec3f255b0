// ================================================================
// towrel_ctrl_reset.sv  reset asserted at once, released on a clock
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_reset (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], 1'b1};
    end
    assign rst_n_sync = stages[1];

endmodule
