// Reset test: counts output bits that are X or Z during and after reset
`timescale 1ns / 1ps

module tamseg_reset_tb;

    localparam int CHECKED_CYCLES = 400;
    localparam int OUTPUT_BITS = 88;

    logic        clk8 = 1'b0;
    logic        rst_n;
    logic [15:0] user_word = 16'h0;
    logic        user_select = 1'b0;
    logic        cal_result = 1'b0;
    logic        report_strobe = 1'b0;
    logic        report_post_sign = 1'b0;
    logic        report_pre_sign = 1'b0;
    logic [7:0]  report_errors = 8'h0;
    logic [7:0]  report_monitor = 8'h0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'h0;
    logic [15:0] reg_write_data = 16'h0;

    logic        word_load;
    logic [7:0]  pre_word, main_word, post_word;
    logic [23:0] seg_tap;
    logic [11:0] seg_sign;
    logic [4:0]  pu_code;
    logic        cal_select, cal_clk;
    logic [15:0] reg_read_data;
    logic        cal_done, cal_fail, train_done, train_fail;

    tamseg_ctrl dut (.*);

    wire [OUTPUT_BITS-1:0] outputs = {word_load, pre_word, main_word, post_word, seg_tap, seg_sign,
                                      pu_code, cal_select, cal_clk, reg_read_data,
                                      cal_done, cal_fail, train_done, train_fail};

    logic [OUTPUT_BITS-1:0] unknown = '0;

    task automatic check_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    always #1.6 clk8 = ~clk8;

    initial begin
        int count;

        // reset asserted before the first clock edge
        rst_n = 1'b0;
        #0.5;
        check_outputs();

        repeat (4) @(negedge clk8) check_outputs();
        rst_n = 1'b1;

        // every read address once, then the status register
        for (int cycle = 0; cycle < CHECKED_CYCLES; cycle++) begin
            @(negedge clk8);
            reg_address = (cycle < 16) ? cycle[3:0] : 4'h1;
            check_outputs();
        end

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += unknown[i];
        $display("output_bits = %0d", OUTPUT_BITS);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
