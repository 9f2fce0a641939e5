// sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

  logic clk = 1'b0;
  logic pd, pdone, rr, wr, ra, wa;
  logic hw_en, hs_en, iso, init, ready;
  logic [4:0] outputs;
  int unknowns = 0;
  int failures = 0;
  int checks = 0;

  seq dut (.*);

  // 16 MHz clock
  always #31.25 clk = ~clk;

  task automatic expect_outputs(input string step, input logic [4:0] want);
    checks++;
    if ({hw_en, hs_en, iso, init, ready} !== want) begin
      failures++;
      $display("FAIL %s: hw_en hs_en iso init ready = %b, expected %b",
               step, {hw_en, hs_en, iso, init, ready}, want);
    end else
      $display("ok   %s", step);
  endtask

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  initial begin
    // power-on: every register and input unknown
    pd = 1'bx;
    {pdone, rr, wr, ra, wa} = 'x;
    edges(2);

    // PD high for 40 periods brings every state to OFF
    pd = 1'b1;
    edges(40);
    outputs = {hw_en, hs_en, iso, init, ready};
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
    $display("reset_unknowns = %0d", unknowns);
    expect_outputs("off after reset", 5'b00110);

    // wake: PD falls 1 ns after an edge
    {pdone, rr, wr, ra, wa} = '0;
    pd = 1'b0;
    #0.1;
    expect_outputs("weak step at once", 5'b10110);
    edges(1);
    expect_outputs("E1 no change", 5'b10110);
    edges(1);
    expect_outputs("E2 strong step, unclamped", 5'b11010);
    pdone = 1'b1;
    edges(2);
    expect_outputs("E4 still in reset", 5'b11010);
    edges(1);
    expect_outputs("E5 ready", 5'b11001);

    // power-down while idle: INIT on the second edge in drain
    pd = 1'b1;
    edges(2);
    expect_outputs("idle E2 ready low", 5'b11000);
    edges(1);
    expect_outputs("idle E3 still draining", 5'b11000);
    edges(1);
    expect_outputs("idle E4 init", 5'b11010);
    pd = 1'b0;
    edges(2);
    expect_outputs("PD low again in init, still reset", 5'b11010);
    edges(3);
    expect_outputs("ready again", 5'b11001);

    // power-down with a request stuck high: INIT after 32 periods in drain
    rr = 1'b1;
    pd = 1'b1;
    edges(1);
    expect_outputs("E1 still ready", 5'b11001);
    edges(1);
    expect_outputs("E2 ready low", 5'b11000);
    edges(31);
    expect_outputs("E33 still draining", 5'b11000);
    edges(1);
    expect_outputs("E34 init", 5'b11010);
    edges(1);
    expect_outputs("E35 clamped", 5'b11110);
    edges(1);
    expect_outputs("E36 off", 5'b00110);

    // wake with the request still high: reset held until it falls
    pd = 1'b0;
    edges(6);
    expect_outputs("request high holds reset", 5'b11010);
    rr = 1'b0;
    edges(3);
    expect_outputs("request low, ready", 5'b11001);

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0 || unknowns != 0) $fatal(1, "seq_reset failed");
    $finish;
  end

endmodule
