// ebufn_4, enabled, driving the wire load that sta/dcalc.tcl puts on z.
module ebufn_4_wire (a, z);
  input a;
  output z;

  sky130_fd_sc_hd__ebufn_4 buffer (.A(a), .TE_B(1'b0), .Z(z));
endmodule
