// Sequencer wrapper for ngspice d_cosim, with one input and one output vector.
module keihold_cosim (
  input  logic [5:0] din,   // {lo, hi, tm, start, rst_n, clk}
  output logic [6:0] dout   // {busy, flag, strobe, cmp_en, loop, int_rst, int_en}
);

  keihold_seq seq (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .start   (din[2]),
    .tm      (din[3]),
    .hi      (din[4]),
    .lo      (din[5]),
    .int_en  (dout[0]),
    .int_rst (dout[1]),
    .loop    (dout[2]),
    .cmp_en  (dout[3]),
    .strobe  (dout[4]),
    .flag    (dout[5]),
    .busy    (dout[6])
  );

endmodule
