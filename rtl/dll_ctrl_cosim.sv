// DLL control wrapper for ngspice d_cosim

// The Icarus shim advances in units of the simulation precision, so it must be 1 ps.
`timescale 1ns / 1ps

// The shim carries at most 32 bits a port, so the 79-bit output vector is
// split into three ports. Declared in this order, they take the same d_cosim
// positions as one vector dout[78:0] would.
module dll_ctrl_cosim (
  input  logic [29:0] din,
  output logic [78:64] dout_high,
  output logic [63:32] dout_middle,
  output logic [31:0]  dout_low
);

  logic [62:0] therm;
  logic [3:0]  bin;
  logic        locked;
  logic [9:0]  code;
  logic        boost;

  dll_ctrl core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .late      (din[2]),
    .tap       (din[18:3]),
    .test_force(din[19]),
    .test_code (din[29:20]),
    .therm     (therm),
    .bin       (bin),
    .locked    (locked),
    .code      (code),
    .boost     (boost)
  );

  assign {dout_high, dout_middle, dout_low} = {boost, code, locked, bin, therm};

endmodule
