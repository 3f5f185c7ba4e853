// 4-bit adder, mapped by Yosys into our cells for path timing
module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
