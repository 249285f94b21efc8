// Search of the segment allocation, driven by the far end's reports. A sign-sign loop first adds
// each accepted report's post sign to the post count and its pre sign to the pre count, within
// pre 0 to 2, post 0 to 4 and pre + post at most 4. Once both signs have settled for four windows
// in a row, we climb on the eye monitor: one window at each in-bounds neighbour of the centre, a
// move to the best of them, and again until none is better. After six moves the climb ends at the
// better of the centre and the last round's best. After every change reports are
// discarded for report_lag cycles, so each one used covers a window sent wholly with the
// allocation in force. Success needs a clean window whose monitor reaches the threshold. A report
// is taken in two cycles, its comparisons first and the moves they decide in the next.
module tamseg_search (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        start,
    input  logic        expired,
    input  logic [1:0]  start_pre,
    input  logic [2:0]  start_post,
    input  logic [15:0] report_lag,
    input  logic [7:0]  threshold,
    input  logic        report_valid,
    input  logic        report_post_sign,
    input  logic        report_pre_sign,
    input  logic [7:0]  report_errors,
    input  logic [7:0]  report_monitor,
    output logic [1:0]  pre_count,
    output logic [2:0]  post_count,
    output logic        finished,
    output logic        done,
    output logic        fail,
    output logic        timed_out,
    output logic        climbing,
    output logic [15:0] accepted_count,
    output logic [7:0]  best_errors,
    output logic [7:0]  best_monitor
);

    localparam logic [1:0]  PRE_MAX  = 2'd2;
    localparam logic [2:0]  POST_MAX = 3'd4;
    localparam logic [2:0]  SUM_MAX  = 3'd4;
    localparam logic [2:0]  SETTLED_WINDOWS = 3'd4;
    localparam logic [15:0] SIGN_WINDOWS_MAX = 16'd32;
    localparam logic [2:0]  MOVES_MAX = 3'd6;

    // The monitor of one window moves by about 1.3 mV rms at 2 mV rms of noise, so two windows
    // differ by about 1.9 mV rms. We take monitors within 4 mV as equal and let the tie go to
    // more tap segments, because a PRBS7 window has no run longer than seven bits and so never
    // shows the long post-cursor tail that more post segments take away.
    localparam logic [8:0]  TIE_MV = 9'd4;

    typedef struct packed {
        logic [7:0] monitor;
        logic [7:0] errors;
        logic [1:0] pre;
        logic [2:0] post;
    } score_t;

    // Fewer errors first; between clean windows a higher monitor beyond the tie band; then more
    // tap segments, then more post.
    function automatic logic better(input score_t candidate, input score_t incumbent);
        logic [2:0] candidate_segments, incumbent_segments;
        logic       tie;
        candidate_segments = {1'b0, candidate.pre} + candidate.post;
        incumbent_segments = {1'b0, incumbent.pre} + incumbent.post;
        tie = candidate_segments > incumbent_segments
              || (candidate_segments == incumbent_segments && candidate.post > incumbent.post);
        if (candidate.errors != 8'd0 || incumbent.errors != 8'd0)
            better = (candidate.errors == incumbent.errors) ? tie : candidate.errors < incumbent.errors;
        else if ({1'b0, candidate.monitor} > {1'b0, incumbent.monitor} + TIE_MV)
            better = 1'b1;
        else if ({1'b0, incumbent.monitor} > {1'b0, candidate.monitor} + TIE_MV)
            better = 1'b0;
        else
            better = tie;
    endfunction

    function automatic logic passes(input score_t score, input logic [7:0] level);
        passes = score.errors == 8'd0 && score.monitor >= level;
    endfunction

    // neighbour k of a centre, k = 0 to 7 in the order pre - 1, pre, pre + 1, each with post - 1,
    // post, post + 1, the centre itself left out
    function automatic logic [4:0] neighbour(input logic [1:0] pre, input logic [2:0] post,
                                             input logic [2:0] index);
        logic [3:0] order;
        order = (index < 3'd4) ? {1'b0, index} : {1'b0, index} + 4'd1;
        neighbour = {pre + 2'(order / 4'd3) - 2'd1, post + 3'(order % 4'd3) - 3'd1};
    endfunction

    function automatic logic reachable(input logic [1:0] pre, input logic [2:0] post,
                                       input logic [2:0] index);
        logic [3:0] order;
        logic [2:0] next_pre;
        logic [3:0] next_post;
        order     = (index < 3'd4) ? {1'b0, index} : {1'b0, index} + 4'd1;
        next_pre  = {1'b0, pre} + 3'(order / 4'd3);
        next_post = {1'b0, post} + 4'(order % 4'd3);
        // both are one too high here, so 0 stands for -1
        reachable = next_pre != 3'd0 && next_pre <= {1'b0, PRE_MAX} + 3'd1
                    && next_post != 4'd0 && next_post <= {1'b0, POST_MAX} + 4'd1
                    && {1'b0, next_pre} + next_post <= {1'b0, SUM_MAX} + 4'd2;
    endfunction

    logic        busy;
    logic [1:0]  load_pre;
    logic [2:0]  load_post;
    logic [15:0] lag_count;
    logic        accept;
    logic        pending;
    score_t      taken;
    logic        taken_post_sign, taken_pre_sign;
    logic [1:0]  taken_next_pre;
    logic [2:0]  taken_next_post;
    logic        taken_settled, taken_changed;
    logic        taken_beats_best, taken_beats_round, taken_beats_centre;
    logic        have_previous;
    logic        previous_post_sign;
    logic        previous_pre_sign;
    logic [2:0]  settled_count;
    logic        best_valid;
    score_t      best;
    score_t      centre;
    score_t      round_best;
    logic        round_beats_centre;
    score_t      kept;
    logic        probing;
    logic [3:0]  probe_index;
    logic [2:0]  moves;

    logic        post_up, pre_up;
    logic        post_at_limit, pre_at_limit;
    logic [2:0]  next_post;
    logic [1:0]  next_pre;
    logic        post_settled, pre_settled;
    logic        settled_window;
    logic        hand_over;
    logic        changed;
    score_t      report;
    logic [7:0]  reachable_set;
    logic [7:0]  remaining;
    logic        probe_found;
    logic [2:0]  probe_next;
    logic [4:0]  probe_allocation;
    logic [1:0]  centre_pre;
    logic [2:0]  centre_post;

    // start allocation, clamped into the bounds
    always_comb begin
        load_pre  = (start_pre > PRE_MAX) ? PRE_MAX : start_pre;
        load_post = (start_post > SUM_MAX - {1'b0, load_pre}) ? SUM_MAX - {1'b0, load_pre} : start_post;
    end

    assign accept = busy && report_valid && lag_count == 16'd0 && (!climbing || probing) && !pending;
    assign report = {report_monitor, report_errors, pre_count, post_count};
    assign best_errors  = best_valid ? best.errors : 8'hff;
    assign best_monitor = best_valid ? best.monitor : 8'd0;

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
        settled_window = post_settled && pre_settled;
        changed        = next_post != post_count || next_pre != pre_count;
    end

    assign hand_over = (taken_settled && settled_count == SETTLED_WINDOWS - 3'd1)
                       || accepted_count == SIGN_WINDOWS_MAX - 16'd1;

    assign centre_pre  = centre.pre;
    assign centre_post = centre.post;

    // The tie band does not chain, so a round's best can lose to the centre. The climb still moves
    // there, but where the moves run out it ends on whichever of the two is better.
    assign kept = round_beats_centre ? round_best : centre;

    // next neighbour of the centre still to probe in this round
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            reachable_set[k] = reachable(centre_pre, centre_post, 3'(k));
            remaining[k]     = reachable_set[k] && 4'(k) >= probe_index;
        end
        probe_found = |remaining;
        probe_next  = 3'd0;
        for (int k = 7; k >= 0; k--)
            if (remaining[k])
                probe_next = 3'(k);
        probe_allocation = neighbour(centre_pre, centre_post, probe_next);
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            pre_count          <= 2'd0;
            post_count         <= 3'd0;
            busy               <= 1'b0;
            climbing           <= 1'b0;
            probing            <= 1'b0;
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
            best               <= '0;
            centre             <= '0;
            round_best         <= '0;
            round_beats_centre <= 1'b0;
            probe_index        <= 4'd0;
            moves              <= 3'd0;
            accepted_count     <= 16'd0;
            pending            <= 1'b0;
            taken              <= '0;
            taken_post_sign    <= 1'b0;
            taken_pre_sign     <= 1'b0;
            taken_next_pre     <= 2'd0;
            taken_next_post    <= 3'd0;
            taken_settled      <= 1'b0;
            taken_changed      <= 1'b0;
            taken_beats_best   <= 1'b0;
            taken_beats_round  <= 1'b0;
            taken_beats_centre <= 1'b0;
        end else begin
            finished <= 1'b0;

            if (lag_count != 16'd0)
                lag_count <= lag_count - 16'd1;

            if (clear) begin
                pending        <= 1'b0;
                pre_count      <= load_pre;
                post_count     <= load_post;
                busy           <= 1'b0;
                climbing       <= 1'b0;
                probing        <= 1'b0;
                done           <= 1'b0;
                fail           <= 1'b0;
                timed_out      <= 1'b0;
                best_valid     <= 1'b0;
                accepted_count <= 16'd0;
            end else if (start) begin
                // reports in flight were sent before the search began
                busy          <= 1'b1;
                pending       <= 1'b0;
                lag_count     <= report_lag;
                have_previous <= 1'b0;
                settled_count <= 3'd0;
            end else if (busy && expired) begin
                busy      <= 1'b0;
                pending   <= 1'b0;
                climbing  <= 1'b0;
                probing   <= 1'b0;
                finished  <= 1'b1;
                done      <= 1'b1;
                timed_out <= 1'b1;
                fail      <= !best_valid || !passes(best, threshold);
                if (best_valid) begin
                    pre_count  <= best.pre;
                    post_count <= best.post;
                end
            end else if (accept) begin
                // comparisons of the report against the state, which holds until it is used
                pending            <= 1'b1;
                taken              <= report;
                taken_post_sign    <= report_post_sign;
                taken_pre_sign     <= report_pre_sign;
                taken_next_pre     <= next_pre;
                taken_next_post    <= next_post;
                taken_settled      <= settled_window;
                taken_changed      <= changed;
                taken_beats_best   <= !best_valid || better(report, best);
                taken_beats_round  <= better(report, round_best);
                taken_beats_centre <= better(report, centre);
            end else if (pending) begin
                pending        <= 1'b0;
                accepted_count <= accepted_count + 16'd1;
                if (taken_beats_best) begin
                    best_valid <= 1'b1;
                    best       <= taken;
                end

                if (climbing) begin
                    probing     <= 1'b0;
                    probe_index <= probe_index + 4'd1;
                    if (taken_beats_round) begin
                        round_best         <= taken;
                        round_beats_centre <= taken_beats_centre;
                    end
                end else if (hand_over) begin
                    climbing           <= 1'b1;
                    centre             <= taken;
                    round_best         <= taken;
                    round_beats_centre <= 1'b0;
                    probe_index        <= 4'd0;
                    moves              <= 3'd0;
                end else begin
                    have_previous      <= 1'b1;
                    previous_post_sign <= taken_post_sign;
                    previous_pre_sign  <= taken_pre_sign;
                    settled_count      <= taken_settled ? settled_count + 3'd1 : 3'd0;
                    pre_count          <= taken_next_pre;
                    post_count         <= taken_next_post;
                    if (taken_changed)
                        lag_count <= report_lag;
                end
            end else if (busy && climbing && !probing) begin
                // between probes: the next neighbour, a move, or the end of the climb
                if (probe_found) begin
                    probing     <= 1'b1;
                    probe_index <= {1'b0, probe_next};
                    pre_count   <= probe_allocation[4:3];
                    post_count  <= probe_allocation[2:0];
                    lag_count   <= report_lag;
                end else if ({round_best.pre, round_best.post} != {centre.pre, centre.post}
                             && moves != MOVES_MAX) begin
                    centre             <= round_best;
                    round_beats_centre <= 1'b0;
                    probe_index        <= 4'd0;
                    moves              <= moves + 3'd1;
                end else begin
                    busy       <= 1'b0;
                    climbing   <= 1'b0;
                    finished   <= 1'b1;
                    done       <= 1'b1;
                    fail       <= !passes(kept, threshold);
                    pre_count  <= kept.pre;
                    post_count <= kept.post;
                end
            end
        end
    end

endmodule
