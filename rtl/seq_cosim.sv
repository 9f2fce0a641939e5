// power sequencer for d_cosim

// d_cosim maps its first node to the most significant bit of each vector.
module seq_cosim (
    input  logic [6:0] din,   // clk pd pdone rr wr ra wa
    output logic [4:0] dout   // hw_en hs_en iso init ready
);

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
      .iso  (dout[2]),
      .init (dout[1]),
      .ready(dout[0])
  );

endmodule
