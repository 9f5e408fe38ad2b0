// Reset test: every output must be known in reset and after release, with the straps driven

`timescale 1ns / 1ps

module reset_test;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [5:0]  cal_band;
    logic [9:0]  cal_fine;
    logic        cal_preset;
    logic [9:0]  cal_band_step;
    logic        bb_up, qfd_up, qfd_dn;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    wire  [15:0] reg_rdata;
    wire  [5:0]  band;
    wire  [9:0]  fine;
    wire  [1:0]  m;
    wire         lock, lol, search_fail;

    weavelock_logic dut (.*);

    always #2 clk = !clk;

    // One flag per output, set if any bit was ever x or z at a sample
    logic [6:0] unknown = '0;
    int         count;

    task automatic sample;
        if ($isunknown(reg_rdata))   unknown[0] = 1'b1;
        if ($isunknown(band))        unknown[1] = 1'b1;
        if ($isunknown(fine))        unknown[2] = 1'b1;
        if ($isunknown(m))           unknown[3] = 1'b1;
        if ($isunknown(lock))        unknown[4] = 1'b1;
        if ($isunknown(lol))         unknown[5] = 1'b1;
        if ($isunknown(search_fail)) unknown[6] = 1'b1;
    endtask

    initial begin
        cal_band   = 6'd37;
        cal_fine   = 10'd600;
        cal_preset = 1'b1;
        cal_band_step = 10'd205;
        bb_up      = 1'b0;
        qfd_up     = 1'b0;
        qfd_dn     = 1'b0;
        reg_addr   = 3'd4;
        reg_wdata  = 16'd0;
        reg_we     = 1'b0;
        rst_n      = 1'b0;

        // In reset, before the first clock edge
        #0.5 sample();

        // In reset, clocked
        repeat (4) begin
            @(posedge clk);
            #1 sample();
        end

        // After release, with the decisions toggling and the read address stepping through the map
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 24; cycle++) begin
            @(posedge clk);
            #1 sample();
            bb_up    = !bb_up;
            reg_addr = 3'(cycle);
        end

        count = 0;
        for (int i = 0; i < 7; i++) count += unknown[i];
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
