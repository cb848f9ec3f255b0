// ================================================================
// towrel_ctrl_fbcount.sv  FB-domain Gray count and REF-loss detector
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_fbcount #(
    parameter int WIDTH   = 10,
    parameter int LOSS_FB = 4
) (
    input  logic             fb,
    input  logic             rst_n,
    input  logic             ref_mark,
    input  logic             lost_ack,
    output logic [WIDTH-1:0] gray,
    output logic             lost
);

    // reset released on FB
    logic fb_rst_n;

    towrel_ctrl_reset reset (.clk(fb), .rst_n, .rst_n_sync(fb_rst_n));

    // Gray count of FB edges
    logic [WIDTH-1:0] count, count_next;
    assign count_next = count + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

    // REF edges seen in the FB domain
    logic [2:0] mark_sync;
    logic [1:0] ack_sync;
    logic       mark_seen;
    logic [2:0] silent;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            mark_sync <= 3'b000;
            ack_sync  <= 2'b00;
        end else begin
            mark_sync <= {mark_sync[1:0], ref_mark};
            ack_sync  <= {ack_sync[0], lost_ack};
        end
    end
    assign mark_seen = mark_sync[2] ^ mark_sync[1];

    // four FB periods without a REF edge
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            silent <= 3'd0;
            lost   <= 1'b0;
        end else begin
            if (mark_seen)
                silent <= 3'd0;
            else if (silent != 3'(LOSS_FB))
                silent <= silent + 1'b1;

            // held until the REF domain has seen it
            if (lost && ack_sync[1])
                lost <= 1'b0;
            else if (!lost && !ack_sync[1] && !mark_seen && silent == 3'(LOSS_FB - 1))
                lost <= 1'b1;
        end
    end

endmodule
