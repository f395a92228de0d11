// The cosim wrapper of ngspice reorders ports, so the controller is seen
// through one input vector and one output vector.
module cosim_top (
  input  logic [3:0] din,   // {ready, cmp, trim_start, clk}
  output logic [4:0] dout   // {done, code[3:0]}
);

  trim_sar controller (
    .clk        (din[0]),
    .trim_start (din[1]),
    .cmp        (din[2]),
    .ready      (din[3]),
    .code       (dout[3:0]),
    .done       (dout[4])
  );

endmodule
