// a latch: q is not assigned when en is low
module latchy (input wire en, input wire d, output reg q);
    always @(*) if (en) q = d;
endmodule
