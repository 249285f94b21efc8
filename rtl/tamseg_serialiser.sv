// 16-to-8 serialiser: a word every second clk8 cycle, low byte first
module tamseg_serialiser (
    input  logic        clk8,
    input  logic        reset_n,
    input  logic [15:0] word,
    output logic        word_load,
    output logic [7:0]  byte_out
);

    logic       high_phase;
    logic [7:0] high_byte;

    assign word_load = ~high_phase;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            high_phase <= 1'b0;
            high_byte  <= 8'd0;
            byte_out   <= 8'd0;
        end else begin
            high_phase <= ~high_phase;
            if (word_load) begin
                byte_out  <= word[7:0];
                high_byte <= word[15:8];
            end else begin
                byte_out <= high_byte;
            end
        end
    end

endmodule
