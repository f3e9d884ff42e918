// One inv_8 and one nand3_2 for the limit checks of sta/limits.tcl.
module ixsat_limits (a, b, c, d, y, z);
  input a, b, c, d;
  output y, z;

  sky130_fd_sc_hd__inv_8 inverter (.A(a), .Y(y));
  sky130_fd_sc_hd__nand3_2 nand (.A(b), .B(c), .C(d), .Y(z));
endmodule
