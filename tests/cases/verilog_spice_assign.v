/* Converter test: a net alias that SPICE cannot express */

module alias(a, y, z);
  input a;
  output y;
  output z;

  sky130_fd_sc_hd__inv_1 u_inv (
    .A(a),
    .Y(y)
  );
  assign z = y;
endmodule
