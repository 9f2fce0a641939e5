// sequencer bench around the macro model

`timescale 1ns / 1ps

`ifndef CORNER
`define CORNER "ss"
`endif

module logic_bench;

  localparam real PERIOD = 62.5;
  localparam real HANDSHAKE = 500.0;  // bound on each handshake phase, ns

  logic clk = 1'b0;
  logic pd, rr, wr;
  logic [3:0] a;
  logic [15:0] d;
  wire [15:0] q;
  wire ra, wa, ready;
  real vdd;

  wattsi_model #(.CORNER(`CORNER)) dut (
      .Q(q),
      .RA(ra),
      .WA(wa),
      .READY(ready),
      .A(a),
      .D(d),
      .RR(rr),
      .WR(wr),
      .PD(pd),
      .CLK(clk),
      .VDD(vdd)
  );

  // 16 MHz clock
  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------- event log

  // Each event keeps its time and the count of CLK edges seen so far.
  int edges = 0;
  always @(posedge clk) edges++;

  real hw_en_rose, ready_rose;
  int ready_rose_edge, ready_fell_edge, pdone_rose_edge, init_rose_edge, init_fell_edge;
  int hs_en_rose_edge, hs_en_fell_edge, iso_rose_edge, iso_fell_edge;
  int ready_rises = 0, ready_falls = 0, init_rises = 0, init_falls = 0, iso_rises = 0;
  int wa_rises = 0, isolation_leaks = 0;

  always @(posedge dut.hw_en) hw_en_rose = $realtime;
  always @(posedge ready) begin
    ready_rose = $realtime;
    ready_rose_edge = edges;
    ready_rises++;
  end
  always @(negedge ready) begin
    ready_fell_edge = edges;
    ready_falls++;
  end
  always @(posedge dut.pdone_iso) pdone_rose_edge = edges;
  always @(posedge dut.init) begin
    init_rose_edge = edges;
    init_rises++;
  end
  always @(negedge dut.init) begin
    init_fell_edge = edges;
    init_falls++;
  end
  always @(posedge dut.hs_en) hs_en_rose_edge = edges;
  always @(negedge dut.hs_en) hs_en_fell_edge = edges;
  always @(posedge dut.iso) begin
    iso_rose_edge = edges;
    iso_rises++;
  end
  always @(negedge dut.iso) iso_fell_edge = edges;
  always @(posedge wa) wa_rises++;

  // outputs held low whenever the macro is isolated
  // Judged 1 ps after each change, once the isolation gates have followed ISO.
  always @(q, ra, wa, dut.iso)
    #0.001 if (dut.iso === 1'b1 && (q !== '0 || ra !== 1'b0 || wa !== 1'b0)) isolation_leaks++;

  // ---------------------------------------------------------------- checks

  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) $display("ok   %s", name);
    else begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // wait for a condition, at most a bound (ns); the poll step is 10 ps
  real deadline;
  `define AWAIT(condition, bound) \
    begin \
      deadline = $realtime + (bound); \
      while (!(condition) && $realtime < deadline) #0.01; \
    end

  function automatic bit off();
    off = dut.hw_en === 1'b0 && dut.hs_en === 1'b0 && dut.iso === 1'b1 && dut.init === 1'b1
        && ready === 1'b0;
  endfunction

  // ---------------------------------------------------------------- client

  logic [15:0] expected[16];
  real read_time, write_time;

  task automatic read_word(input logic [3:0] address, output logic [15:0] data);
    real start;
    a = address;
    #2;
    start = $realtime;
    rr = 1'b1;
    `AWAIT(ra === 1'b1, HANDSHAKE)
    read_time = $realtime - start;
    data = ra === 1'b1 ? q : 'x;
    #1;
    rr = 1'b0;
    `AWAIT(ra === 1'b0, HANDSHAKE)
    #2;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    real start;
    a = address;
    d = data;
    #2;
    start = $realtime;
    wr = 1'b1;
    `AWAIT(wa === 1'b1, HANDSHAKE)
    write_time = wa === 1'b1 ? $realtime - start : -1.0;
    #1;
    wr = 1'b0;
    `AWAIT(wa === 1'b0, HANDSHAKE)
    #2;
    expected[address] = data;
  endtask

  // read every word and compare
  task automatic read_all(input string step);
    logic [15:0] data;
    for (int word = 0; word < 16; word++) begin
      read_word(word[3:0], data);
      check($sformatf("%s: word %0d", step, word), data === expected[word],
            $sformatf("read %h, expected %h", data, expected[word]));
    end
  endtask

  task automatic write_all(input logic [15:0] seed);
    for (int word = 0; word < 16; word++)
      write_word(word[3:0], seed ^ {4{word[3:0]}} ^ (word[0] ? 16'hffff : 16'h0000));
  endtask

  // PD high until the sequencer is off
  int pd_edge;
  task automatic power_down(input string step);
    pd_edge = edges;
    pd = 1'b1;
    `AWAIT(off(), 41 * PERIOD)
    check($sformatf("%s: off within 40 periods", step), off() && edges - pd_edge <= 40,
          $sformatf("off %0d, %0d edges", off(), edges - pd_edge));
  endtask

  // PD falls at a given time after a CLK edge; Ready must follow in five edges
  task automatic wake(input string step, input real after_edge);
    real start;
    int first;
    @(posedge clk);
    #(after_edge);
    start = $realtime;
    first = edges;
    pdone_rose_edge = -1;
    pd = 1'b0;
    `AWAIT(ready === 1'b1, 8 * PERIOD)
    check($sformatf("%s: Ready within five edges", step),
          ready === 1'b1 && ready_rose_edge - first <= 5 && ready_rose - start <= 5 * PERIOD,
          $sformatf("Ready %b after %0d edges, %.3f ns", ready, ready_rose_edge - first,
                    ready_rose - start));
    check($sformatf("%s: weak step at once", step),
          hw_en_rose >= start && hw_en_rose - start < 1.0,
          $sformatf("HW_EN rose %.3f ns after PD", hw_en_rose - start));
    check($sformatf("%s: strong step and ISO low at the second edge", step),
          hs_en_rose_edge - first == 2 && iso_fell_edge - first == 2,
          $sformatf("HS_EN at edge %0d, ISO at edge %0d", hs_en_rose_edge - first,
                    iso_fell_edge - first));
    check($sformatf("%s: Ready three edges after PDONE", step),
          pdone_rose_edge >= first && ready_rose_edge - pdone_rose_edge == 3,
          $sformatf("PDONE at edge %0d, Ready at edge %0d", pdone_rose_edge - first,
                    ready_rose_edge - first));
    check($sformatf("%s: INIT held until Ready", step), init_fell_edge == ready_rose_edge,
          $sformatf("INIT fell at edge %0d, Ready rose at %0d", init_fell_edge - first,
                    ready_rose_edge - first));
  endtask

  // ---------------------------------------------------------------- sequences

  logic [15:0] data;
  int mark, rises, falls, wa_mark;
  real expected_time;

  initial begin
    // power-on: every register and input unknown
    vdd = 1.08;
    pd = 1'bx;
    rr = 1'bx;
    wr = 1'bx;
    a = 'x;
    d = 'x;
    repeat (2) @(posedge clk);
    #1;
    pd = 1'b1;
    rr = 1'b0;
    wr = 1'b0;
    a = '0;
    d = '0;
    repeat (40) @(posedge clk);
    #1;
    check("power-on: no unknown output", ^{q, ra, wa, ready} !== 1'bx,
          $sformatf("Q %b RA %b WA %b READY %b", q, ra, wa, ready));
    check("power-on: off after 40 periods of PD", off() && q === '0,
          $sformatf("HW_EN HS_EN ISO INIT READY = %b%b%b%b%b", dut.hw_en, dut.hs_en, dut.iso,
                    dut.init, ready));

    // wake with PD falling 1 ns after an edge, then data
    wake("PD 1 ns after an edge", 1.0);
    write_all(16'h5a5a);
    expected_time = dut.t_write(vdd);
    check("write time as the model's equation", write_time > 0.0 && write_time - expected_time < 0.011
          && write_time - expected_time > -0.011,
          $sformatf("%.3f ns, equation %.3f ns", write_time, expected_time));
    read_all("first reads");
    expected_time = dut.t_read_access(vdd);
    check("read access as the model's equation",
          read_time - expected_time < 0.011 && read_time - expected_time > -0.011,
          $sformatf("%.3f ns, equation %.3f ns", read_time, expected_time));

    // wake mid-period and 1 ns before an edge
    power_down("idle power-down");
    check("idle power-down: Ready low at the second edge, INIT at the fourth",
          ready_fell_edge - pd_edge == 2 && init_rose_edge - pd_edge == 4,
          $sformatf("Ready fell at edge %0d, INIT rose at edge %0d", ready_fell_edge - pd_edge,
                    init_rose_edge - pd_edge));
    wake("PD mid-period", PERIOD / 2.0);
    power_down("second power-down");
    wake("PD 1 ns before an edge", PERIOD - 1.0);

    // retention over three more power-down cycles
    for (int cycle = 1; cycle <= 3; cycle++) begin
      power_down($sformatf("retention cycle %0d", cycle));
      repeat (4) @(posedge clk);
      wake($sformatf("retention cycle %0d", cycle), 10.0);
    end
    read_all("after three power-downs");

    // lowest supply: wake, write the inverse and read it back
    power_down("down for 0.75 V");
    vdd = 0.75;
    repeat (2) @(posedge clk);
    wake("0.75 V", 1.0);
    write_all(16'ha5a5);
    read_all("0.75 V");

    // highest supply after a power-down
    power_down("down for 1.32 V");
    vdd = 1.32;
    wake("1.32 V", 1.0);
    read_all("1.32 V after a power-down");
    vdd = 1.08;

    // PD pulses shorter than a period while running
    rises = ready_rises;
    falls = ready_falls;
    mark = init_rises;
    @(posedge clk);
    #10;
    pd = 1'b1;
    #20;
    pd = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check("PD pulse between edges: nothing moves",
          ready === 1'b1 && ready_falls == falls && init_rises == mark,
          $sformatf("Ready fell %0d times, INIT rose %0d times", ready_falls - falls, init_rises - mark));
    @(posedge clk);
    #(PERIOD - 10.0);
    pd = 1'b1;
    #20;
    pd = 1'b0;
    mark = iso_rises;
    rises = init_rises;
    `AWAIT(ready_falls > falls && ready === 1'b1, 8 * PERIOD)
    check("PD pulse across an edge: Ready drops and returns, no INIT, no ISO",
          ready === 1'b1 && ready_falls == falls + 1 && init_rises == rises && iso_rises == mark,
          $sformatf("Ready %b, fell %0d times, INIT rose %0d times, ISO %0d times", ready,
                    ready_falls - falls, init_rises - rises, iso_rises - mark));
    read_word(4'd7, data);
    check("PD pulse across an edge: data intact", data === expected[7],
          $sformatf("read %h, expected %h", data, expected[7]));

    // PD low for less than a period while off
    power_down("down for a wake pulse");
    rises = ready_rises;
    mark = init_falls;
    @(posedge clk);
    #(PERIOD - 10.0);
    pd = 1'b0;
    #20;
    pd = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    check("short wake pulse: back off, never Ready, INIT held",
          off() && ready_rises == rises && init_falls == mark,
          $sformatf("off %0d, Ready rose %0d times, INIT fell %0d times", off(),
                    ready_rises - rises, init_falls - mark));
    wake("after a short wake pulse", 1.0);

    // a write that never reads back right, held through a power-down
    dut.stuck = 16'h8000;
    wa_mark = wa_rises;
    a = 4'd5;
    d = expected[5] ^ 16'h8001;
    #2;
    wr = 1'b1;
    repeat (10) @(posedge clk);
    check("stuck write: WA never rises, the write retries",
          wa_rises == wa_mark && dut.retries > 0,
          $sformatf("WA rose %0d times, %0d retries", wa_rises - wa_mark, dut.retries));
    mark = edges;
    pd = 1'b1;
    `AWAIT(off(), 45 * PERIOD)
    check("stuck write: off with WR held, within 40 periods", off() && edges - mark <= 40,
          $sformatf("off %0d after %0d edges", off(), edges - mark));
    check("stuck write: INIT only at the drain bound", init_rose_edge - mark == 34,
          $sformatf("INIT rose at edge %0d after PD", init_rose_edge - mark));
    check("stuck write: WA never rose through the power-down", wa_rises == wa_mark,
          $sformatf("WA rose %0d times", wa_rises - wa_mark));
    wr = 1'b0;
    dut.stuck = '0;
    repeat (2) @(posedge clk);
    wake("after the abandoned write", 1.0);
    mark = 0;
    for (int word = 0; word < 16; word++) begin
      if (word != 5) begin
        read_word(word[3:0], data);
        if (data !== expected[word]) begin
          mark++;
          $display("     word %0d read %h, expected %h", word, data, expected[word]);
        end
      end
    end
    check("abandoned write: the other 15 words intact", mark == 0,
          $sformatf("%0d words wrong", mark));
    write_word(4'd5, 16'h1234);
    read_word(4'd5, data);
    check("abandoned write: the word writes again", data === 16'h1234,
          $sformatf("read %h", data));

    // a wake with RR still high
    a = 4'd3;
    #2;
    rr = 1'b1;
    `AWAIT(ra === 1'b1, HANDSHAKE)
    power_down("RR held high");
    pd = 1'b0;
    rises = ready_rises;
    repeat (10) @(posedge clk);
    #1;
    check("RR held high: INIT high and Ready low until RR falls",
          dut.init === 1'b1 && ready === 1'b0 && ready_rises == rises && ra === 1'b0,
          $sformatf("INIT %b Ready %b RA %b", dut.init, ready, ra));
    @(posedge clk);
    #5;
    mark = edges;
    rr = 1'b0;
    `AWAIT(ready === 1'b1, 8 * PERIOD)
    check("RR held high: Ready three edges after RR falls",
          ready === 1'b1 && ready_rose_edge - mark == 3,
          $sformatf("Ready %b at edge %0d", ready, ready_rose_edge - mark));
    read_word(4'd3, data);
    check("RR held high: data intact", data === expected[3],
          $sformatf("read %h, expected %h", data, expected[3]));

    // whole run
    check("outputs low whenever isolated", isolation_leaks == 0,
          $sformatf("%0d times Q, RA or WA moved under ISO", isolation_leaks));
    check("client kept the contract", dut.violations == 0,
          $sformatf("%0d contract breaks", dut.violations));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound on the whole run
  initial begin
    #2000000;
    $display("FAIL logic bench: no end after 2 ms");
    $fatal(1, "logic bench timed out");
  end

endmodule
