`timescale 1ns/1ps

module reset_tb;

    logic       clk, rst;
    logic       hit_s, max_s, min_s, miss_s, early, late;
    logic [2:0] duty_reg;
    logic [1:0] mode_reg;
    logic       sel_value_reg;
    logic [5:0] slope_reg;
    wire  [4:0] code;
    wire        band, sel, pd_en, preset, code_chg;
    wire  [2:0] duty;
    wire  [5:0] status;

    dll_ctrl dut (.*);

    wire [18:0] outputs = {code, band, sel, pd_en, preset, code_chg, duty, status};
    logic [18:0] unknown = '0;
    integer checks = 0;

    // bits that are x or z at this instant join the count
    task automatic check;
        for (int index = 0; index < 19; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
        checks++;
    endtask

    task automatic cycle;
        #5 clk = 1'b1;
        #1 check();
        #4 clk = 1'b0;
    endtask

    initial begin
        // everything unknown, then reset asserted with the clock and inputs still unknown
        {clk, rst, hit_s, max_s, min_s, miss_s, early, late} = 'x;
        {duty_reg, mode_reg, sel_value_reg, slope_reg} = 'x;
        #10 rst = 1'b1;
        #10 check();

        // clock running in reset, inputs unknown
        clk = 1'b0;
        repeat (4) cycle();

        // inputs driven, reset released between edges
        {hit_s, max_s, min_s, miss_s, early, late} = '0;
        {duty_reg, mode_reg, sel_value_reg, slope_reg} = {3'd4, 2'd0, 1'b1, 6'd20};
        repeat (2) cycle();
        #2 rst = 1'b0;
        repeat (60) cycle();

        $display("reset_checks = %0d", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
