// Two-flop synchroniser for a slow asynchronous level
module tamseg_sync (
    input  logic clk8,
    input  logic reset_n,
    input  logic async_in,
    output logic sync_out
);

    logic first;

    always_ff @(posedge clk8 or negedge reset_n) begin
        if (!reset_n) begin
            first    <= 1'b0;
            sync_out <= 1'b0;
        end else begin
            first    <= async_in;
            sync_out <= first;
        end
    end

endmodule
