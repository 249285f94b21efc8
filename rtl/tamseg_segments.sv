// Segment codes from the tap counts: pre first, then post, then main
module tamseg_segments (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic [1:0]  pre_count,
    input  logic [2:0]  post_count,
    output logic [23:0] seg_tap,
    output logic [11:0] seg_sign
);

    localparam logic [1:0] TAP_MAIN = 2'd0;
    localparam logic [1:0] TAP_PRE  = 2'd1;
    localparam logic [1:0] TAP_POST = 2'd2;

    logic [23:0] tap_code;
    logic [11:0] sign_code;

    always_comb begin
        for (int s = 0; s < 12; s++) begin
            if (s < int'(pre_count)) begin
                tap_code[2*s +: 2] = TAP_PRE;
                sign_code[s]       = 1'b1;
            end else if (s < int'(pre_count) + int'(post_count)) begin
                tap_code[2*s +: 2] = TAP_POST;
                sign_code[s]       = 1'b1;
            end else begin
                tap_code[2*s +: 2] = TAP_MAIN;
                sign_code[s]       = 1'b0;
            end
        end
    end

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            seg_tap  <= {12{TAP_MAIN}};
            seg_sign <= 12'd0;
        end else begin
            seg_tap  <= tap_code;
            seg_sign <= sign_code;
        end
    end

endmodule
