// A four-bit ALU slice for make yosysmap: AND, OR, XOR or sum of a and b, chosen by op, with the
// carry of the sum and a flag for a zero result.
module ixsat_alu4 (a, b, op, y, carry, zero);
  input [3:0] a, b;
  input [1:0] op;
  output reg [3:0] y;
  output carry, zero;

  wire [4:0] sum = a + b;

  always @* begin
    case (op)
      2'b00: y = a & b;
      2'b01: y = a | b;
      2'b10: y = a ^ b;
      default: y = sum[3:0];
    endcase
  end

  assign carry = op == 2'b11 && sum[4];
  assign zero = y == 4'b0000;
endmodule
