// tamseg_ctrl in an ngspice transient, through d_cosim on Icarus
`timescale 1ns / 1ps

// The ports are one input vector and one output vector, so that their order cannot change on the
// way into d_cosim. Every input that the calibration does not use is held at its idle value.
module tamseg_pullup_cosim (
    input  logic [2:0] in,      // clk8, rst_n, cal_result
    output logic [8:0] out      // pu_code[4:0], cal_select, cal_clk, cal_done, cal_fail
);

    logic [4:0] pu_code;
    logic       cal_select, cal_clk, cal_done, cal_fail;

    tamseg_ctrl ctrl (
        .clk8(in[2]), .rst_n(in[1]),
        .user_word(16'd0), .user_select(1'b0), .word_load(), .pre_word(), .main_word(), .post_word(),
        .seg_tap(), .seg_sign(),
        .pu_code, .cal_select, .cal_clk, .cal_result(in[0]),
        .report_strobe(1'b0), .report_post_sign(1'b0), .report_pre_sign(1'b0), .report_errors(8'd0),
        .report_monitor(8'd0),
        .reg_write(1'b0), .reg_address(4'd0), .reg_write_data(16'd0), .reg_read_data(),
        .cal_done, .cal_fail, .train_done(), .train_fail());

    assign out = {pu_code, cal_select, cal_clk, cal_done, cal_fail};

endmodule
