// a small design we wrote: 4-bit counter with enable, synchronous reset and a constant output
module counter4 (input wire clk, input wire rst, input wire en, output reg [3:0] q, output wire one, output wire par);
    assign one = 1'b1;
    assign par = ^q;
    always @(posedge clk) if (rst) q <= 4'd0; else if (en) q <= q + 4'd1;
endmodule
