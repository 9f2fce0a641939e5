// power sequencer for d_cosim

// d_cosim maps its first node to the most significant bit of each vector. Before the
// model's first evaluation (at the operating point) every output bit reads 0, so ISO and
// INIT leave the wrapper inverted: all zeros is then the sequencer's off state (header off,
// ISO and INIT high, Ready low), and the deck's operating point starts with the controller
// reset. cells/seq.sp inverts them back.
module seq_cosim (
    input  logic [6:0] din,   // clk pd pdone rr wr ra wa
    output logic [4:0] dout   // hw_en hs_en iso_n init_n ready
);

  logic iso, init;

  seq core (
      .clk  (din[6]),
      .pd   (din[5]),
      .pdone(din[4]),
      .rr   (din[3]),
      .wr   (din[2]),
      .ra   (din[1]),
      .wa   (din[0]),
      .hw_en(dout[4]),
      .hs_en(dout[3]),
      .iso  (iso),
      .init (init),
      .ready(dout[0])
  );

  assign dout[2] = ~iso;
  assign dout[1] = ~init;

endmodule
