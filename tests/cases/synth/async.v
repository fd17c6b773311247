// an asynchronous reset flop
module asyncr (input wire clk, input wire rst, input wire d, output reg q);
    always @(posedge clk or posedge rst) if (rst) q <= 1'b0; else q <= d;
endmodule
