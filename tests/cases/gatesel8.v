// NEQUA test case: gated select of two bytes, one enable net into eight AOI22 gates.

module gatesel8 (
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire [1:0] s,
  input  wire       t,
  output wire [7:0] y
);
  wire e = s[0] & s[1];

  assign y = ~((a & {8{e}}) | (b & {8{t}}));
endmodule
