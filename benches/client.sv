// Bench client
//
// A four-phase client for the whole-macro benches. It runs one program of operations,
// reacting only to edges of its inputs, so it adds no delay of its own; the bench gives
// its outputs their delays, edges and source impedance.

module client (
  input  logic [4:0]  inputs,   // ready, ra, wa, clk, tick
  output logic [24:0] outputs   // rr, wr, pd, clken, done, a[3:0], d[15:0]
);
  localparam int OP_WRITE = 1, OP_READ = 2, OP_IDLE = 3, OP_POWERDOWN = 4, OP_END = 5;
  localparam int START_PERIODS = 40;   // PD high from power-on, as the port contract asks
  localparam int OFF_PERIODS = 8;      // periods after Ready falls until the sequencer is off

  `include "program.svh"

  logic ready, ra, wa, clk, tick;
  assign {ready, ra, wa, clk, tick} = inputs;

  logic rr, wr, pd, clken, done;
  logic [3:0] address;
  logic [15:0] data;
  assign outputs = {rr, wr, pd, clken, done, address, data};

  typedef enum logic [3:0] {
    POWER_ON, WAKING, FETCH, WRITING, WRITE_RETURN, READING, READ_RETURN,
    IDLING, DRAINING, SLEEPING, RESUMING, DONE
  } state_t;
  state_t state;
  int pc, count;

  initial begin
    state = POWER_ON; pc = 0; count = 0;
    rr = 0; wr = 0; pd = 1; clken = 1; done = 0; address = 0; data = 0;
  end

  // Start the operation at pc, or finish
  task automatic fetch();
    case (int'(program_op[pc]))
      OP_WRITE: begin
        address = program_address[pc]; data = program_data[pc]; wr = 1; state = WRITING;
      end
      OP_READ: begin
        address = program_address[pc]; rr = 1; state = READING;
      end
      OP_IDLE: begin
        count = 0; state = IDLING;
      end
      OP_POWERDOWN: begin
        count = 0; state = DRAINING;
      end
      default: begin
        done = 1; state = DONE;
      end
    endcase
  endtask

  // Handshake edges
  always @(posedge ready) if (state == WAKING) fetch();

  always @(posedge wa) if (state == WRITING) begin wr = 0; state = WRITE_RETURN; end
  always @(negedge wa) if (state == WRITE_RETURN) begin pc = pc + 1; fetch(); end

  always @(posedge ra) if (state == READING) begin rr = 0; state = READ_RETURN; end
  always @(negedge ra) if (state == READ_RETURN) begin pc = pc + 1; fetch(); end

  // Clock edges: power-on wait, power-down entry and wake
  always @(posedge clk) begin
    case (state)
      POWER_ON: begin
        count = count + 1;
        if (count >= START_PERIODS) begin pd = 0; state = WAKING; end
      end
      DRAINING: begin
        if (count == 0) pd = 1;
        if (!ready) count = count + 1;
        if (count > OFF_PERIODS) begin count = 0; state = SLEEPING; end
      end
      RESUMING: if (clken) begin
        pd = 0; state = WAKING;
      end
      default: ;
    endcase
  end

  // The clock starts and stops in a low phase, so that its gate passes no runt pulse
  always @(negedge clk) begin
    if (state == SLEEPING) clken = 0;
    if (state == RESUMING) clken = 1;
  end

  // Slow ticks: long waits with the clock stopped or running
  always @(posedge tick) begin
    case (state)
      IDLING: begin
        count = count + 1;
        if (count >= program_count[pc]) begin pc = pc + 1; fetch(); end
      end
      SLEEPING: begin
        count = count + 1;
        if (count >= program_count[pc]) begin state = RESUMING; pc = pc + 1; end
      end
      default: ;
    endcase
  end
endmodule
