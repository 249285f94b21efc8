// Pull-up calibration against the replica and its comparator.
// Each code is checked twice, low side (select 0) then high side (select 1), one comparator
// period per check: the settings change as cal_clk falls and the comparator decides on its next
// rising edge. The search starts at code 0 and stops at the first code that passes both checks.
// A failed high check, the top code or the time-out end it with cal_fail and the code back at 0.
module tamseg_calibration (
    input  logic       clk8,
    input  logic       reset_n,
    input  logic       start,
    input  logic       expired,
    input  logic       clock_off,
    input  logic       result,
    output logic       cal_clk,
    output logic       period_tick,
    output logic [4:0] pu_code,
    output logic       select,
    output logic       finished,
    output logic       done,
    output logic       fail,
    output logic       timed_out
);

    localparam logic [4:0] TOP_CODE = 5'd31;

    logic       busy;
    logic [3:0] divider;
    logic       clocked;
    logic       low_pass;
    logic       decide;

    // comparator clock, clk8 / 16, high for divider 8 to 15
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            divider <= 4'd0;
            cal_clk <= 1'b0;
        end else if (start) begin
            divider <= 4'd0;
            cal_clk <= 1'b0;
        end else begin
            divider <= busy ? divider + 4'd1 : 4'd0;
            cal_clk <= busy && !clock_off && divider >= 4'd7 && divider != 4'd15;
        end
    end

    assign period_tick = busy && divider == 4'd15;

    // A decision counts only if the comparator was clocked in this period. With its clock off
    // nothing is decided, so the time-out is what ends the calibration.
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n)
            clocked <= 1'b0;
        else if (start || period_tick)
            clocked <= 1'b0;
        else if (busy && !clock_off && divider == 4'd7)
            clocked <= 1'b1;
    end

    assign decide = period_tick && clocked;

    // code search
    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            pu_code   <= 5'd0;
            select    <= 1'b0;
            low_pass  <= 1'b0;
            busy      <= 1'b0;
            finished  <= 1'b0;
            done      <= 1'b0;
            fail      <= 1'b0;
            timed_out <= 1'b0;
        end else begin
            finished <= 1'b0;

            if (start) begin
                pu_code   <= 5'd0;
                select    <= 1'b0;
                low_pass  <= 1'b0;
                busy      <= 1'b1;
                done      <= 1'b0;
                fail      <= 1'b0;
                timed_out <= 1'b0;
            end else if (busy && expired) begin
                pu_code   <= 5'd0;
                select    <= 1'b0;
                busy      <= 1'b0;
                finished  <= 1'b1;
                done      <= 1'b1;
                fail      <= 1'b1;
                timed_out <= 1'b1;
            end else if (decide && !select) begin
                low_pass <= result;
                select   <= 1'b1;
            end else if (decide) begin
                select <= 1'b0;
                if (low_pass && result) begin
                    busy     <= 1'b0;
                    finished <= 1'b1;
                    done     <= 1'b1;
                end else if (!result || pu_code == TOP_CODE) begin
                    pu_code  <= 5'd0;
                    busy     <= 1'b0;
                    finished <= 1'b1;
                    done     <= 1'b1;
                    fail     <= 1'b1;
                end else begin
                    pu_code <= pu_code + 5'd1;
                end
            end
        end
    end

endmodule
