// ================================================================
// towrel_ctrl_drift.sv  band code, drift tracking and glitch-free hops
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_drift #(
    parameter int STEP_CYCLES = 32,
    parameter int HOP_STEPS   = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [5:0]  load_code,
    input  logic        locked,
    input  logic        whi,
    input  logic        wlo,
    input  logic [7:0]  drift_cycles,
    input  logic [7:0]  holdoff_units,

    output logic [5:0]  code,
    output logic [14:0] bt,
    output logic [2:0]  bf
);

    localparam logic [5:0] START_CODE = 6'd32;
    localparam logic [5:0] CODE_MAX   = 6'd63;

    logic [7:0]  drift_count;
    logic        drift_up;
    logic [2:0]  steps_left;
    logic        faster;
    logic [4:0]  step_timer;
    logic [12:0] holdoff;
    logic        step;
    logic [5:0]  code_next;
    logic        hopping;

    assign hopping = steps_left != '0;
    assign step    = hopping && step_timer == 5'(STEP_CYCLES - 1);

    // WHI or WLO held, then four quarter steps toward the window centre
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drift_count <= '0;
            drift_up    <= 1'b0;
            steps_left  <= '0;
            faster      <= 1'b0;
            step_timer  <= '0;
            holdoff     <= '0;
        end else if (load || !locked) begin
            drift_count <= '0;
            steps_left  <= '0;
            step_timer  <= '0;
        end else if (hopping) begin
            step_timer <= step_timer + 1'b1;
            if (step) begin
                step_timer <= '0;
                steps_left <= steps_left - 1'b1;
                if (steps_left == 3'd1)
                    holdoff <= {holdoff_units, 5'd0};
            end
        end else if (holdoff != '0) begin
            holdoff <= holdoff - 1'b1;
        end else if (whi || wlo) begin
            drift_up    <= whi;
            drift_count <= (whi == drift_up) ? drift_count + 1'b1 : 8'd1;
            if (whi == drift_up && drift_count + 1'b1 >= drift_cycles) begin
                drift_count <= '0;
                steps_left  <= 3'(HOP_STEPS);
                faster      <= whi;
            end
        end else begin
            drift_count <= '0;
        end
    end

    // WHI means the band is too slow for this VCTRL, so the code falls
    always_comb begin
        code_next = code;
        if (load)
            code_next = load_code;
        else if (step && faster && code != 6'd0)
            code_next = code - 1'b1;
        else if (step && !faster && code != CODE_MAX)
            code_next = code + 1'b1;
    end

    // coarse and quarter units change together, from one register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= START_CODE;
            bt   <= 15'h00ff;
            bf   <= 3'b000;
        end else begin
            code <= code_next;
            for (int unit = 0; unit < 15; unit++)
                bt[unit] <= code_next[5:2] > 4'(unit);
            for (int unit = 0; unit < 3; unit++)
                bf[unit] <= code_next[1:0] > 2'(unit);
        end
    end

endmodule
