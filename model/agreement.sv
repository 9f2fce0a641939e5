// model read access at the agreement's supplies

`timescale 1ns / 1ps

`ifndef CORNER
`define CORNER "tt"
`endif

module model_agreement;

  localparam real PERIOD = 62.5;
  localparam real BOUND = 1000.0;  // on each handshake phase, ns

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic rr = 1'b0;
  logic [3:0] a = '0;
  wire [15:0] q;
  wire ra, wa, ready;
  real vdd = 1.08;

  wattsi_model #(.CORNER(`CORNER)) dut (
      .Q(q),
      .RA(ra),
      .WA(wa),
      .READY(ready),
      .A(a),
      .D(16'h0000),
      .RR(rr),
      .WR(1'b0),
      .PD(pd),
      .CLK(clk),
      .VDD(vdd)
  );

  always #(PERIOD / 2) clk = ~clk;

  // two reads back to back, as the read bench makes them: the worst access, ns
  real start, access, worst, deadline;
  task automatic two_reads(output real result);
    result = 0.0;
    for (int word = 0; word < 16; word += 15) begin
      a = word[3:0];
      #2;
      start = $realtime;
      rr = 1'b1;
      deadline = $realtime + BOUND;
      while (ra !== 1'b1 && $realtime < deadline) #0.001;
      if (ra !== 1'b1) $fatal(1, "model agreement: no RA at %.2f V", vdd);
      access = $realtime - start;
      if (access > result) result = access;
      rr = 1'b0;
      deadline = $realtime + BOUND;
      while (ra !== 1'b0 && $realtime < deadline) #0.001;
      if (ra !== 1'b0) $fatal(1, "model agreement: RA stays high at %.2f V", vdd);
    end
  endtask

  // each supply: power on, wake, read; the access measured on the pins and the equation
  real supplies[3] = '{0.75, 1.08, 1.32};
  initial begin
    foreach (supplies[index]) begin
      vdd = supplies[index];
      pd = 1'b1;
      repeat (42) @(posedge clk);
      #1;
      pd = 1'b0;
      deadline = $realtime + 10 * PERIOD;
      while (ready !== 1'b1 && $realtime < deadline) #0.01;
      if (ready !== 1'b1) $fatal(1, "model agreement: no Ready at %.2f V", vdd);
      two_reads(worst);
      $display("model_read_ns %.2f = %.4f", vdd, worst);
      $display("model_equation_ns %.2f = %.4f", vdd, dut.t_read_access(vdd));
    end
    $finish;
  end

endmodule
