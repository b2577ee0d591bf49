// --------------------------------------------------------------------------
// counter4_fall.v  4-bit falling-edge counter with enable
// --------------------------------------------------------------------------
module counter4_fall (
    input  wire       clk_n,
    input  wire       en,
    output reg  [3:0] count
);

    always @(negedge clk_n)
        if (en)
            count <= count + 4'd1;

endmodule
