// NEQUA test case: 8-bit ripple-carry adder, a chain of eight full adders.
// The carry runs c[0] = cin -> fa0 -> c[1] -> ... -> fa7 -> cout, so the paths
// a[0] -> cout, a[0] -> s[7] and cin -> s[0] exist in the mapped netlist.
// Verilog-2005, read by Yosys (read_verilog) and, once mapped, by OpenSTA.

module nequa_fa (
  input  wire a,
  input  wire b,
  input  wire ci,
  output wire s,
  output wire co
);
  assign s  = a ^ b ^ ci;
  assign co = (a & b) | (ci & (a ^ b));
endmodule

module adder8 (
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       cin,
  output wire [7:0] s,
  output wire       cout
);
  wire [8:0] c;
  assign c[0] = cin;
  assign cout = c[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : fa
      nequa_fa u_fa (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(c[i+1]));
    end
  endgenerate
endmodule
