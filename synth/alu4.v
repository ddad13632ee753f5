// Four-bit adder, comparator and parity tree that Yosys maps onto each whole library.
module alu4 (
  input  [3:0] a,
  input  [3:0] b,
  output [3:0] sum,
  output       carry,
  output       less,    // a < b, unsigned
  output       equal,
  output       parity   // XOR of all eight bits of a and b
);

  assign {carry, sum} = a + b;
  assign less = a < b;
  assign equal = a == b;
  assign parity = ^{a, b};

endmodule
