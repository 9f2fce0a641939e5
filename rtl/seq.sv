// power sequencer

module seq (
    input  logic clk,
    input  logic pd,
    input  logic pdone,
    input  logic rr,
    input  logic wr,
    input  logic ra,
    input  logic wa,
    output logic hw_en,
    output logic hs_en,
    output logic iso,
    output logic init,
    output logic ready
);

  // states
  typedef enum logic [2:0] {
    OFF   = 3'b000,  // header off, clamped, reset
    WAKE  = 3'b001,  // powered, unclamped, controller held in reset
    RUN   = 3'b011,  // accepting requests
    DRAIN = 3'b010,  // Ready low, open handshakes closing
    CLAMP = 3'b110   // clamped, header still on
  } state_t;

  state_t state, state_next;
  logic [4:0] count;

  // synchronisers
  // The state and output registers are the second PD flop: they sample
  // wake_meta, so HS_EN, ISO and Ready move at the second edge after PD
  // changes. wake_meta holds PD inverted, so that a register file that starts
  // at zero (Verilator's model) starts as if PD had been high.
  logic wake_meta;
  logic [1:0] pdone_sync, rr_sync, wr_sync, ra_sync, wa_sync;

  always_ff @(posedge clk) begin
    wake_meta  <= !pd;
    pdone_sync <= {pdone_sync[0], pdone};
    rr_sync    <= {rr_sync[0], rr};
    wr_sync    <= {wr_sync[0], wr};
    ra_sync    <= {ra_sync[0], ra};
    wa_sync    <= {wa_sync[0], wa};
  end

  logic pdone_ok, idle, requests_low, timed_out;
  assign pdone_ok     = pdone_sync[1];
  assign idle         = !(rr_sync[1] || wr_sync[1] || ra_sync[1] || wa_sync[1]);
  assign requests_low = !(rr_sync[1] || wr_sync[1]);
  assign timed_out    = (count == 5'd31);

  // next state
  // Any encoding outside the five states, including an unknown one in
  // simulation, goes to OFF. DRAIN takes idle from its second edge on: a
  // request that rose just before PD may have missed the first PD edge's
  // sample, and is seen by then.
  always_comb begin
    state_next = state;
    case (state)
      OFF:
        if (wake_meta) state_next = WAKE;
      WAKE:
        if (!wake_meta) state_next = CLAMP;
        else if (pdone_ok && requests_low) state_next = RUN;
      RUN:
        if (!wake_meta) state_next = DRAIN;
      DRAIN:
        if (wake_meta) state_next = RUN;
        else if ((idle && count != 5'd0) || timed_out) state_next = WAKE;
      CLAMP:
        if (!wake_meta) state_next = OFF;
        else state_next = WAKE;
      default:
        state_next = OFF;
    endcase
  end

  // registered outputs
  // WAKE doubles as the INIT step of a power-down: DRAIN -> WAKE raises INIT,
  // and with PD still high the next edge goes on to CLAMP. INIT is stored
  // inverted, so that a register file that starts at zero (Verilator's model)
  // holds the controller reset while the supply comes up.
  logic init_n;
  assign init = !init_n;

  always_ff @(posedge clk) begin
    state <= state_next;
    ready <= (state_next == RUN);
    init_n <= (state_next == RUN) || (state_next == DRAIN);
    iso   <= (state_next == OFF) || (state_next == CLAMP);
    hs_en <= (state_next != OFF);
  end

  // drain timer
  always_ff @(posedge clk) begin
    if (state == DRAIN && state_next == DRAIN)
      count <= count + 5'd1;
    else
      count <= 5'd0;
  end

  // weak header step
  // PD falling turns the weak step on at once, without waiting for a clock;
  // the strong-step register keeps it on until a power-down reaches OFF.
  assign hw_en = !pd || hs_en;

endmodule
