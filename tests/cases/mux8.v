// NEQUA test case: 8:1 multiplexer whose select nets fan out into held NAND2 gates.

module mux8 (
  input  wire [7:0] d,
  input  wire [2:0] s,
  output wire       y
);
  assign y = d[s];
endmodule
