/* Converter test: a small hand-written gate netlist */

module small(clk, rst_n, d, sel, q, \z[1] , \z[0] );
  input clk;
  input rst_n;
  input [1:0] d;
  input sel;
  output q;
  output \z[1] ;
  output \z[0] ;
  wire [3:2] w;
  wire \u1.n ;
  wire u1_n;

  // tie, two inverters, a gate and a mux ahead of a flip-flop
  sky130_fd_sc_hd__conb_1 tie (
    .HI(w[2]),
    .LO()
  );
  (* keep *)
  sky130_fd_sc_hd__inv_1 u_inv (
    .A(d[0]),
    .Y(\u1.n )
  );
  sky130_fd_sc_hd__inv_1 u_inv2 (.A(\u1.n ), .Y(u1_n));
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(u1_n),
    .B(w[2]),
    .Y(w[3])
  );
  sky130_fd_sc_hd__mux2_1 u_mux (
    .A0(w[3]),
    .A1(d[1]),
    .S(sel),
    .X(\z[0] )
  );
  sky130_fd_sc_hd__dfrbp_1 u_ff (
    .CLK(clk),
    .D(\z[0] ),
    .RESET_B(rst_n),
    .Q(q),
    .Q_N()
  );
  sky130_fd_sc_hd__buf_1 u_buf (
    .A(q),
    .X(\z[1] )
  );
endmodule
