// Four-bit adder with a carry in and a parity output, mapped onto every written library.
module small_adder (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out,
    output       parity
);
  assign {carry_out, sum} = a + b + carry_in;
  assign parity = ^sum;
endmodule
