// The cosim wrapper of ngspice reorders ports, so the controller is seen
// through one input vector and one output vector.
module cosim_top (
  input  logic [4:0] din,   // {por_n, ready, cmp, trim_start, clk}
  output logic [5:0] dout   // {enable, done, code[3:0]}
);

  trim_sar controller (
    .clk        (din[0]),
    .trim_start (din[1]),
    .cmp        (din[2]),
    .ready      (din[3]),
    .por_n      (din[4]),
    .code       (dout[3:0]),
    .done       (dout[4]),
    .enable     (dout[5])
  );

endmodule
