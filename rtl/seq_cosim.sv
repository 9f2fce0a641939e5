// power sequencer for d_cosim

// d_cosim maps its first node to the most significant bit of each vector. Before the
// model's first evaluation (at the operating point) every output bit reads 0, so the
// header enables, ISO and INIT leave the wrapper inverted: all zeros is then a state of the
// sequencer's wake, header on, ISO and INIT high, Ready low, and a deck at full supply
// starts with the controller reset. The benches now power on from 0 V, where the
// operating point does not depend on it; the model takes over from its own first state at
// the first time point. cells/seq.sp inverts the four back.
module seq_cosim (
    input  logic [6:0] din,   // clk pd pdone rr wr ra wa
    output logic [4:0] dout   // hw_en_n hs_en_n iso_n init_n ready
);

  logic hw_en, hs_en, iso, init;

  seq core (
      .clk  (din[6]),
      .pd   (din[5]),
      .pdone(din[4]),
      .rr   (din[3]),
      .wr   (din[2]),
      .ra   (din[1]),
      .wa   (din[0]),
      .hw_en(hw_en),
      .hs_en(hs_en),
      .iso  (iso),
      .init (init),
      .ready(dout[0])
  );

  assign dout[4] = ~hw_en;
  assign dout[3] = ~hs_en;
  assign dout[2] = ~iso;
  assign dout[1] = ~init;

endmodule
