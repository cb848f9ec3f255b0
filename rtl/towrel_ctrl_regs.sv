// ================================================================
// towrel_ctrl_regs.sv  register block of the PLL control
// ================================================================

`timescale 1ns / 1ps

module towrel_ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_sel,
    input  logic       reg_write,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       locked,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       end_of_bank,
    input  logic       restarted,
    input  logic       ref_lost,
    input  logic [1:0] state,
    input  logic [5:0] code,

    output logic       enable,
    output logic       search_write,
    output logic [3:0] swallow,
    output logic [2:0] icode,
    output logic [3:0] lock_windows,
    output logic [3:0] lol_counts,
    output logic [7:0] drift_cycles,
    output logic [7:0] holdoff_units,
    output logic [7:0] relock_units
);

    // addresses
    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] DIVIDER = 4'h1;
    localparam logic [3:0] PUMP    = 4'h2;
    localparam logic [3:0] LOCK    = 4'h3;
    localparam logic [3:0] DRIFT   = 4'h4;
    localparam logic [3:0] HOLDOFF = 4'h5;
    localparam logic [3:0] RELOCK  = 4'h6;
    localparam logic [3:0] STATUS  = 4'h7;
    localparam logic [3:0] CODE    = 4'h8;
    localparam logic [3:0] ERROR   = 4'h9;

    // legal values, none at a read-only or unused address
    logic legal;

    always_comb begin
        case (reg_addr)
            CTRL:    legal = reg_wdata <= 8'd3;
            DIVIDER: legal = reg_wdata >= 8'd2 && reg_wdata <= 8'd10;
            PUMP:    legal = reg_wdata <= 8'd7;
            LOCK:    legal = (reg_wdata & 8'hf0) != 8'd0 && (reg_wdata & 8'h0f) != 8'd0;
            DRIFT:   legal = reg_wdata != 8'd0;
            HOLDOFF: legal = reg_wdata != 8'd0;
            RELOCK:  legal = reg_wdata != 8'd0;
            default: legal = 1'b0;
        endcase
    end

    logic write, rejected, error_read;
    assign write      = reg_sel && reg_write && legal;
    assign rejected   = reg_sel && reg_write && !legal;
    assign error_read = reg_sel && !reg_write && reg_addr == ERROR;

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b1;
            swallow       <= 4'd9;
            icode         <= 3'd1;
            lock_windows  <= 4'd4;
            lol_counts    <= 4'd2;
            drift_cycles  <= 8'd16;
            holdoff_units <= 8'd16;
            relock_units  <= 8'd20;
        end else if (write) begin
            case (reg_addr)
                CTRL:    enable                     <= reg_wdata[0];
                DIVIDER: swallow                    <= reg_wdata[3:0];
                PUMP:    icode                      <= reg_wdata[2:0];
                LOCK:    {lol_counts, lock_windows} <= reg_wdata;
                DRIFT:   drift_cycles               <= reg_wdata;
                HOLDOFF: holdoff_units              <= reg_wdata;
                RELOCK:  relock_units               <= reg_wdata;
                default: ;
            endcase
        end
    end

    // a write of N, or of CTRL's search bit, starts a new search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            search_write <= 1'b0;
        else
            search_write <= write && (reg_addr == DIVIDER || (reg_addr == CTRL && reg_wdata[1]));
    end

    // A rejected write leaves every register as it was and sets the error
    // bit, which holds until a read of ERROR has returned it.
    logic write_error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            write_error <= 1'b0;
        else if (rejected)
            write_error <= 1'b1;
        else if (error_read)
            write_error <= 1'b0;
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= 8'd0;
        else if (reg_sel && !reg_write) begin
            case (reg_addr)
                CTRL:    reg_rdata <= {7'd0, enable};
                DIVIDER: reg_rdata <= {4'd0, swallow};
                PUMP:    reg_rdata <= {5'd0, icode};
                LOCK:    reg_rdata <= {lol_counts, lock_windows};
                DRIFT:   reg_rdata <= drift_cycles;
                HOLDOFF: reg_rdata <= holdoff_units;
                RELOCK:  reg_rdata <= relock_units;
                STATUS:  reg_rdata <= {state, ref_lost, restarted, end_of_bank, cal_fail, lol, locked};
                CODE:    reg_rdata <= {2'd0, code};
                ERROR:   reg_rdata <= {7'd0, write_error};
                default: reg_rdata <= 8'd0;
            endcase
        end
    end

endmodule
