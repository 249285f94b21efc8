// Control logic of the tamseg lane.
// After reset the sequencer calibrates the pull-up against the replica, then searches the segment
// allocation with the far end's reports, then sends data. Until the search ends the lane carries
// the logic's own PRBS7, which the far end counts errors on; afterwards user_select picks the
// user's words or the PRBS7. Words are serialised to bytes at clk8 and split into pre, main and
// post tap words, which leave for the retimers on the falling edge of clk8.
module tamseg_ctrl (
    input  logic        clk8,
    input  logic        rst_n,

    // data
    input  logic [15:0] user_word,
    input  logic        user_select,
    output logic        word_load,
    output logic [7:0]  pre_word,
    output logic [7:0]  main_word,
    output logic [7:0]  post_word,

    // segment allocation
    output logic [23:0] seg_tap,
    output logic [11:0] seg_sign,

    // pull-up calibration
    output logic [4:0]  pu_code,
    output logic        cal_select,
    output logic        cal_clk,
    input  logic        cal_result,

    // far-end reports
    input  logic        report_strobe,
    input  logic        report_post_sign,
    input  logic        report_pre_sign,
    input  logic [7:0]  report_errors,
    input  logic [7:0]  report_monitor,

    // register port
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    // status
    output logic        cal_done,
    output logic        cal_fail,
    output logic        train_done,
    output logic        train_fail
);

    logic        reset_n;
    logic        cal_result_sync;
    logic        report_strobe_sync;
    logic        report_strobe_seen;
    logic        report_valid;
    logic        post_sign_held, pre_sign_held;
    logic [7:0]  errors_held, monitor_held;

    logic        restart;
    logic        cal_clock_off;
    logic [15:0] cal_timeout;
    logic [15:0] train_timeout;
    logic [15:0] report_lag;
    logic [1:0]  start_pre;
    logic [2:0]  start_post;
    logic [7:0]  monitor_threshold;

    logic        cal_start, search_start;
    logic        cal_expired, search_expired;
    logic        data_mode;
    logic [1:0]  state;

    logic        cal_period_tick, cal_finished, cal_timed_out;
    logic        search_finished, train_timed_out, climbing;
    logic [1:0]  pre_count;
    logic [2:0]  post_count;
    logic [15:0] accepted_count;
    logic [7:0]  best_errors;
    logic [7:0]  best_monitor;

    logic [15:0] prbs_word;
    logic [15:0] source_word;
    logic [7:0]  serial_byte;

    // reset and synchronisers
    tamseg_reset_sync reset_sync (.clk8, .rst_n, .reset_n);

    tamseg_sync cal_result_synchroniser (
        .clk8, .reset_n, .async_in(cal_result), .sync_out(cal_result_sync));

    tamseg_sync report_strobe_synchroniser (
        .clk8, .reset_n, .async_in(report_strobe), .sync_out(report_strobe_sync));

    // rising edge of the strobe
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n)
            report_strobe_seen <= 1'b0;
        else
            report_strobe_seen <= report_strobe_sync;
    end

    assign report_valid = report_strobe_sync && !report_strobe_seen;

    // The payload is steady a cycle before the strobe rises, so a copy taken every cycle is
    // steady by the time the synchronised strobe arrives, and the search starts from flip-flops.
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            post_sign_held <= 1'b0;
            pre_sign_held  <= 1'b0;
            errors_held    <= 8'd0;
            monitor_held   <= 8'd0;
        end else begin
            post_sign_held <= report_post_sign;
            pre_sign_held  <= report_pre_sign;
            errors_held    <= report_errors;
            monitor_held   <= report_monitor;
        end
    end

    // registers
    tamseg_registers registers (
        .clk8, .reset_n,
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .cal_done, .cal_fail, .train_done, .train_fail, .cal_timed_out, .train_timed_out, .climbing,
        .state, .pu_code, .pre_count, .post_count, .accepted_count, .best_errors, .best_monitor,
        .restart, .cal_clock_off, .cal_timeout, .train_timeout, .report_lag, .start_pre, .start_post,
        .monitor_threshold);

    // sequencer
    tamseg_sequencer sequencer (
        .clk8, .reset_n, .restart,
        .cal_period_tick, .cal_finished, .search_finished, .cal_timeout, .train_timeout,
        .cal_start, .search_start, .cal_expired, .search_expired, .data_mode, .state);

    // pull-up calibration
    tamseg_calibration calibration (
        .clk8, .reset_n,
        .start(cal_start), .expired(cal_expired), .clock_off(cal_clock_off), .result(cal_result_sync),
        .cal_clk, .period_tick(cal_period_tick), .pu_code, .select(cal_select),
        .finished(cal_finished), .done(cal_done), .fail(cal_fail),
        .timed_out(cal_timed_out));

    // segment search
    tamseg_search search (
        .clk8, .reset_n,
        .clear(cal_start), .start(search_start), .expired(search_expired),
        .start_pre, .start_post, .report_lag, .threshold(monitor_threshold),
        .report_valid, .report_post_sign(post_sign_held), .report_pre_sign(pre_sign_held),
        .report_errors(errors_held), .report_monitor(monitor_held),
        .pre_count, .post_count,
        .finished(search_finished), .done(train_done), .fail(train_fail),
        .timed_out(train_timed_out), .climbing, .accepted_count, .best_errors, .best_monitor);

    tamseg_segments segments (.clk8, .reset_n, .pre_count, .post_count, .seg_tap, .seg_sign);

    // data path
    tamseg_prbs7 prbs (.clk8, .reset_n, .advance(word_load), .word(prbs_word));

    assign source_word = (data_mode && user_select) ? user_word : prbs_word;

    tamseg_serialiser serialiser (.clk8, .reset_n, .word(source_word), .word_load, .byte_out(serial_byte));

    tamseg_taps taps (.clk8, .reset_n, .byte_in(serial_byte), .pre_word, .main_word, .post_word);

endmodule
