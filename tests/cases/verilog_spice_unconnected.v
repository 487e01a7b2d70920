/* Converter test: an input pin left open */

module unconnected(a, y);
  input a;
  output y;

  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule
