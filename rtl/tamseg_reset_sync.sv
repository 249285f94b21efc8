// Reset synchroniser: asserts at once, releases on the second clk8 edge
module tamseg_reset_sync (
    input  logic clk8,
    input  logic rst_n,
    output logic reset_n
);

    logic first;

    always_ff @(posedge clk8 or negedge rst_n) begin
        if (!rst_n) begin
            first   <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            first   <= 1'b1;
            reset_n <= first;
        end
    end

endmodule
