// ================================================================
// reset_tb.sv  unknown and random inputs through reset
// ================================================================

`timescale 1ns / 1ps

module reset_tb;

    localparam int SEED   = 20261221;
    localparam int CYCLES = 4000;

    logic        clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n;
    logic        whi, wlo, reg_sel, reg_write;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic [7:0]  reg_rdata;
    logic        en, pfd_en, preset, vwin_clk, locked, lol, cal_fail;
    logic [14:0] bt;
    logic [2:0]  bf, icode;
    logic [3:0]  s;

    towrel_ctrl dut (.*);

    // 50 MHz REF, FB near it with a wandering period
    always #10 clk = !clk;
    initial begin
        int seed;
        seed = SEED;
        forever begin
            #(8 + $urandom(seed) % 8) fb = 1'b1;
            #(4 + $urandom(seed) % 6) fb = 1'b0;
        end
    end

    // every output bit, and which were ever unknown
    logic [47:0] outputs, unknown = '0;
    assign outputs = {reg_rdata, en, pfd_en, preset, vwin_clk, bt, bf, s, icode, locked, lol, cal_fail};

    task automatic sample();
        for (int bit_index = 0; bit_index < 48; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown[bit_index] = 1'b1;
    endtask

    task automatic sample_cycles(int cycles);
        repeat (cycles) begin
            @(negedge clk) sample();
            @(posedge clk) #1 sample();
        end
    endtask

    task automatic randomise(inout int seed);
        whi       = $urandom(seed);
        wlo       = $urandom(seed);
        reg_sel   = ($urandom(seed) % 16) == 0;
        reg_write = $urandom(seed);
        reg_addr  = $urandom(seed);
        reg_wdata = $urandom(seed);
    endtask

    task automatic random_cycles(int cycles, inout int seed);
        repeat (cycles) begin
            @(negedge clk) randomise(seed);
            sample();
            @(posedge clk) #1 sample();
        end
    endtask

    initial begin
        int seed;
        int count;
        seed = SEED + 1;

        // unknown inputs, reset asserted from time zero
        rst_n = 1'b0;
        {whi, wlo, reg_sel, reg_write, reg_addr, reg_wdata} = 'x;
        #1 sample_cycles(20);

        // random inputs, still in reset
        random_cycles(20, seed);

        // released between edges, random inputs and register traffic
        #5 rst_n = 1'b1;
        random_cycles(CYCLES, seed);

        // asserted again with unknown inputs
        #5 rst_n = 1'b0;
        {whi, wlo, reg_sel, reg_write, reg_addr, reg_wdata} = 'x;
        #1 sample_cycles(20);

        count = 0;
        for (int bit_index = 0; bit_index < 48; bit_index++)
            if (unknown[bit_index]) begin
                count++;
                $display("unknown output bit %0d", bit_index);
            end
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
