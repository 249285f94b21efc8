// Tap words from the byte stream: pre one bit ahead of main, post one bit behind
module tamseg_taps (
    input  logic       clk8,
    input  logic       reset_n,
    input  logic [7:0] byte_in,
    output logic [7:0] pre_word,
    output logic [7:0] main_word,
    output logic [7:0] post_word
);

    // main lags the serialiser by one byte, so pre can borrow the first bit of the next one
    logic [7:0] ahead;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n)
            ahead <= 8'd0;
        else
            ahead <= byte_in;
    end

    // The words leave on the falling edge of clk8, because the clock tree makes a rising-edge
    // launch too late for the retimers at slow. The kit has no falling-edge flip-flop, so these
    // are rising-edge ones on an inverted clk8. They take the bytes a rising-edge stage would take
    // half a cycle later, and the retimers' first latch opens on the next rising edge, so each
    // word lands in the same window.
    logic clk8_inverted;

    assign clk8_inverted = ~clk8;

    always_ff @(posedge clk8_inverted or negedge reset_n) begin
        if (!reset_n) begin
            pre_word  <= 8'd0;
            main_word <= 8'd0;
            post_word <= 8'd0;
        end else begin
            main_word <= ahead;
            pre_word  <= {byte_in[0], ahead[7:1]};
            post_word <= {ahead[6:0], main_word[7]};
        end
    end

endmodule
