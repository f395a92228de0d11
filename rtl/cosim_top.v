// The cosim wrapper of ngspice reorders ports, so the controller is seen
// through one input vector and one output vector.
module cosim_top (
  input  logic [5:0] din,   // {por_n, ready, cmp, trim_start, clk, range}
  output logic [6:0] dout   // {enable, done, code[3:0], range_hold}
);

  trim_sar controller (
    .range      (din[0]),
    .clk        (din[1]),
    .trim_start (din[2]),
    .cmp        (din[3]),
    .ready      (din[4]),
    .por_n      (din[5]),
    .range_hold (dout[0]),
    .code       (dout[4:1]),
    .done       (dout[5]),
    .enable     (dout[6])
  );

endmodule
