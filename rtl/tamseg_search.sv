// Sign-sign search of the segment allocation, driven by the far end's reports. Each accepted
// report adds its post sign to the post count and its pre sign to the pre count, within pre 0 to 2,
// post 0 to 4 and pre + post at most 4, and reports are then discarded for report_lag cycles so the
// next one covers a window sent wholly with the new allocation. The search ends after four settled
// error-free windows in a row, or at the time-out with the latest error-free allocation (else the
// one with the fewest errors) and train_fail only if that one had errors.
module tamseg_search (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,
    input  logic        expired,
    input  logic [1:0]  start_pre,
    input  logic [2:0]  start_post,
    input  logic [15:0] report_lag,
    input  logic        report_valid,
    input  logic        report_post_sign,
    input  logic        report_pre_sign,
    input  logic [7:0]  report_errors,
    output logic [1:0]  pre_count,
    output logic [2:0]  post_count,
    output logic        finished,
    output logic        done,
    output logic        fail,
    output logic        timed_out,
    output logic [15:0] accepted_count,
    output logic [7:0]  best_errors
);

    localparam logic [1:0] PRE_MAX  = 2'd2;
    localparam logic [2:0] POST_MAX = 3'd4;
    localparam logic [2:0] SUM_MAX  = 3'd4;
    localparam logic [2:0] SETTLED_WINDOWS = 3'd4;

    logic        busy;
    logic [1:0]  load_pre;
    logic [2:0]  load_post;
    logic [15:0] lag_count;
    logic        accept;
    logic        have_previous;
    logic        previous_post_sign;
    logic        previous_pre_sign;
    logic [2:0]  settled_count;
    logic        best_valid;
    logic [1:0]  best_pre;
    logic [2:0]  best_post;
    logic [1:0]  streak_pre;
    logic [2:0]  streak_post;

    logic        post_up, pre_up;
    logic        post_at_limit, pre_at_limit;
    logic [2:0]  next_post;
    logic [1:0]  next_pre;
    logic        post_settled, pre_settled;
    logic        clean_window;
    logic        settled_window;
    logic        converged;
    logic        changed;
    logic        more_equalised;

    // start allocation, clamped into the bounds
    always_comb begin
        load_pre  = (start_pre > PRE_MAX) ? PRE_MAX : start_pre;
        load_post = (start_post > SUM_MAX - {1'b0, load_pre}) ? SUM_MAX - {1'b0, load_pre} : start_post;
    end

    assign accept = busy && report_valid && lag_count == 16'd0;

    // Sign bit 0 means +1. Post moves first, so a pre step that would pass the sum limit
    // after the post step is held and counts as settled.
    always_comb begin
        post_up        = !report_post_sign;
        pre_up         = !report_pre_sign;
        post_at_limit  = post_up ? (post_count == POST_MAX || {1'b0, pre_count} + post_count == SUM_MAX)
                                 : post_count == 3'd0;
        next_post      = post_at_limit ? post_count : (post_up ? post_count + 3'd1 : post_count - 3'd1);
        pre_at_limit   = pre_up ? (pre_count == PRE_MAX || {1'b0, pre_count} + next_post == SUM_MAX)
                                : pre_count == 2'd0;
        next_pre       = pre_at_limit ? pre_count : (pre_up ? pre_count + 2'd1 : pre_count - 2'd1);

        post_settled   = post_at_limit || (have_previous && report_post_sign != previous_post_sign);
        pre_settled    = pre_at_limit || (have_previous && report_pre_sign != previous_pre_sign);
        clean_window   = report_errors == 8'd0;
        settled_window = post_settled && pre_settled && clean_window;
        converged      = settled_window && settled_count == SETTLED_WINDOWS - 3'd1;
        changed        = next_post != post_count || next_pre != pre_count;

        // A settled search dithers between neighbouring allocations, often pre and post together
        // (0/2 and 1/3 on the 14 dB channel). Of the four settled windows we keep the one with more
        // tap segments, then more post, because the under-equalised side closes the eye far more.
        more_equalised = {1'b0, pre_count} + post_count > {1'b0, streak_pre} + streak_post
                         || ({1'b0, pre_count} + post_count == {1'b0, streak_pre} + streak_post
                             && post_count > streak_post);
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            pre_count          <= 2'd0;
            post_count         <= 3'd0;
            busy               <= 1'b0;
            finished           <= 1'b0;
            done               <= 1'b0;
            fail               <= 1'b0;
            timed_out          <= 1'b0;
            lag_count          <= 16'd0;
            have_previous      <= 1'b0;
            previous_post_sign <= 1'b0;
            previous_pre_sign  <= 1'b0;
            settled_count      <= 3'd0;
            best_valid         <= 1'b0;
            best_pre           <= 2'd0;
            best_post          <= 3'd0;
            best_errors        <= 8'hff;
            streak_pre         <= 2'd0;
            streak_post        <= 3'd0;
            accepted_count     <= 16'd0;
        end else begin
            finished <= 1'b0;

            if (lag_count != 16'd0)
                lag_count <= lag_count - 16'd1;

            if (clear) begin
                pre_count      <= load_pre;
                post_count     <= load_post;
                busy           <= 1'b0;
                done           <= 1'b0;
                fail           <= 1'b0;
                timed_out      <= 1'b0;
                best_valid     <= 1'b0;
                best_errors    <= 8'hff;
                accepted_count <= 16'd0;
            end else if (start) begin
                // reports in flight were sent before the search began
                busy          <= 1'b1;
                lag_count     <= report_lag;
                have_previous <= 1'b0;
                settled_count <= 3'd0;
            end else if (busy && expired) begin
                busy      <= 1'b0;
                finished  <= 1'b1;
                done      <= 1'b1;
                timed_out <= 1'b1;
                fail      <= !best_valid || best_errors != 8'd0;
                if (best_valid) begin
                    pre_count  <= best_pre;
                    post_count <= best_post;
                end
            end else if (accept) begin
                accepted_count     <= accepted_count + 16'd1;
                have_previous      <= 1'b1;
                previous_post_sign <= report_post_sign;
                previous_pre_sign  <= report_pre_sign;

                // latest error-free allocation, else the first with the fewest errors
                if (!best_valid || clean_window || (best_errors != 8'd0 && report_errors < best_errors)) begin
                    best_valid  <= 1'b1;
                    best_pre    <= pre_count;
                    best_post   <= post_count;
                    best_errors <= report_errors;
                end

                if (settled_window && (settled_count == 3'd0 || more_equalised)) begin
                    streak_pre  <= pre_count;
                    streak_post <= post_count;
                end

                if (converged) begin
                    busy     <= 1'b0;
                    finished <= 1'b1;
                    done     <= 1'b1;
                    if (!more_equalised) begin
                        pre_count  <= streak_pre;
                        post_count <= streak_post;
                    end
                end else begin
                    settled_count <= settled_window ? settled_count + 3'd1 : 3'd0;
                    pre_count     <= next_pre;
                    post_count    <= next_post;
                    if (changed)
                        lag_count <= report_lag;
                end
            end
        end
    end

endmodule
