// PRBS7 (x^7 + x^6 + 1), sixteen bits per step, bit 0 first
module tamseg_prbs7 (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic        advance,
    output logic [15:0] word
);

    // Each bit of the next sixteen, and of the state after them, is the parity of a fixed set of
    // state bits. The sets are found once at elaboration, because the unrolled shift chain makes
    // the event simulator re-evaluate each stage many times per step.
    function automatic logic [23*7-1:0] step_masks();
        logic [6:0] shift [7];
        logic [6:0] feedback;
        logic [23*7-1:0] masks;
        for (int k = 0; k < 7; k++)
            shift[k] = 7'(1) << k;
        for (int i = 0; i < 16; i++) begin
            feedback = shift[6] ^ shift[5];
            for (int k = 6; k > 0; k--)
                shift[k] = shift[k - 1];
            shift[0] = feedback;
            masks[7*i +: 7] = feedback;
        end
        for (int k = 0; k < 7; k++)
            masks[7*(16 + k) +: 7] = shift[k];
        return masks;
    endfunction

    localparam logic [23*7-1:0] MASKS = step_masks();

    // state[0] holds the newest bit sent
    logic [6:0] state;
    logic [6:0] next_state;

    for (genvar i = 0; i < 16; i++) begin : output_bits
        assign word[i] = ^(state & MASKS[7*i +: 7]);
    end

    for (genvar k = 0; k < 7; k++) begin : state_bits
        assign next_state[k] = ^(state & MASKS[7*(16 + k) +: 7]);
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n)
            state <= 7'h7f;
        else if (advance)
            state <= next_state;
    end

endmodule
