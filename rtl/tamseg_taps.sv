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
        if (!reset_n) begin
            ahead     <= 8'd0;
            pre_word  <= 8'd0;
            main_word <= 8'd0;
            post_word <= 8'd0;
        end else begin
            ahead     <= byte_in;
            main_word <= ahead;
            pre_word  <= {byte_in[0], ahead[7:1]};
            post_word <= {ahead[6:0], main_word[7]};
        end
    end

endmodule
