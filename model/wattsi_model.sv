// wattsi timed model

`timescale 1ns / 1ps

module wattsi_model #(
    parameter CORNER = "tt"
) (
    output logic [15:0] Q,
    output logic        RA,
    output logic        WA,
    output logic        READY,
    input  logic [ 3:0] A,
    input  logic [15:0] D,
    input  logic        RR,
    input  logic        WR,
    input  logic        PD,
    input  logic        CLK,
    input  real         VDD
);

  // Units: ns, V, fF and uA (fF x V / uA = ns). Every figure below is given at
  // the reference supply VREF at the ss corner, and scales with the supply by
  // the alpha-power law I = k (VDD - VT)^ALPHA; SPEED scales it to the corner.
  // doc/model.md gives each figure's source.

  // supply
  localparam real VDD_MIN = 0.75;
  localparam real VDD_MAX = 1.32;
  localparam real VREF = 1.08;

  // device law: fit to the tt read runs at 0.9 to 1.32 V (model/fit.tcl)
  localparam real VT = 0.488;
  localparam real ALPHA = 1.88;

  // corner speed: read access at 1.08 V against ss, the slower of 0 and 70 C
  localparam real SPEED_TT = 0.806;
  localparam real SPEED =
      CORNER == "ss" ? 1.000 :
      CORNER == "tt" ? SPEED_TT :
      CORNER == "ff" ? 0.651 :
      CORNER == "sf" ? 0.805 :
      CORNER == "fs" ? 0.824 : -1.0;

  // block figures at ss, VREF, each named after the block bench that will
  // give it; until then from the whole-macro runs (model/fit.tcl)
  localparam real T_CTRL = 1.290;      // one controller step: ctrl
  localparam real T_WORDLINE = 0.992;  // PRE- to the wordline up at column 15: decoder
  localparam real C_BL = 15.0;         // one bitline: core
  localparam real I_CELL = 10.61;      // cell read current: bitcell
  localparam real I_DRIVE = 79.6;      // write driver pull-down: wdriver
  localparam real I_PRE = 41.0;        // precharge pull-up: prerow
  localparam real R_VR = 0.40;         // read detector trip over VDD: trips
  localparam real R_PDONE = 0.60;      // PDONE trip over VDD: pdone_trip
  localparam real T_TREE = 0.382;      // detectors, C-element tree and PQ: ctree
  localparam real T_ACK = 0.229;       // PQ- to RA+ or WA+ at the pin: ctrl, iso
  localparam real T_WLDN = 0.477;      // wordline down at the far end: wlsense
  localparam real T_SEQ_OUT = 0.158;   // sequencer output to its pin or block: seq

  // header weak step, at tt 1.2 V
  localparam real C_PERIPHERY = 3000.0;  // gated periphery: header
  localparam real I_WEAK_TT = 540.0;     // weak PMOS into an empty VDDP: header

  // model state, open to a bench
  logic [15:0] memory[16];  // the array, on VDD
  logic [15:0] stuck = '0;  // columns whose cells never flip (a write that never reads back)
  int violations = 0;       // client contract broken
  int retries = 0;          // wrong read-backs

  // ---------------------------------------------------------------- timing

  // overdrive, held above 50 mV so that a supply below the range gives
  // long delays rather than no number at all
  function automatic real overdrive(input real vdd);
    overdrive = vdd - VT < 0.05 ? 0.05 : vdd - VT;
  endfunction

  // a stage's delay, C VDD / I: its figure scaled to VDD and the corner
  function automatic real gate(input real t_ref, input real vdd);
    gate = t_ref * SPEED * (vdd / VREF) * ((VREF - VT) / overdrive(vdd)) ** ALPHA;
  endfunction

  // a current at VDD and the corner
  function automatic real current(input real i_ref, input real vdd);
    current = i_ref / SPEED * (overdrive(vdd) / (VREF - VT)) ** ALPHA;
  endfunction

  // bitline to the read detector trip: C_bl dV_r / I_cell
  function automatic real t_bitline(input real vdd);
    t_bitline = C_BL * (1.0 - R_VR) * vdd / current(I_CELL, vdd);
  endfunction

  // driven bitline to the read detector trip
  function automatic real t_drive(input real vdd);
    t_drive = C_BL * (1.0 - R_VR) * vdd / current(I_DRIVE, vdd);
  endfunction

  // column 15 from v_low back up to the PDONE trip
  function automatic real t_precharge(input real vdd, input real v_low);
    t_precharge = C_BL * (R_PDONE * vdd - v_low) / current(I_PRE, vdd);
  endfunction

  // bitline level once the cell has pulled it for t past the detector trip
  function automatic real v_after(input real vdd, input real t);
    v_after = R_VR * vdd - current(I_CELL, vdd) * t / C_BL;
    if (v_after < 0.0) v_after = 0.0;
  endfunction

  // header weak step charging the periphery
  function automatic real t_weak(input real vdd);
    t_weak = C_PERIPHERY * vdd / (I_WEAK_TT * SPEED_TT / SPEED * (overdrive(vdd) / (1.2 - VT)) ** ALPHA);
  endfunction

  // read access, RR+ to RA+
  function automatic real t_read_access(input real vdd);
    t_read_access = gate(T_CTRL, vdd) + gate(T_WORDLINE, vdd) + t_bitline(vdd)
        + gate(T_TREE, vdd) + gate(T_ACK, vdd);
  endfunction

  // write, WR+ to WA+, with a right read-back
  // drive, wordline pulse, precharge from ground, read-back
  function automatic real t_write(input real vdd);
    t_write = 2.0 * gate(T_CTRL, vdd) + t_drive(vdd) + gate(T_TREE, vdd)
        + gate(T_WORDLINE, vdd) + 2.0 * gate(T_CTRL, vdd) + gate(T_WLDN, vdd)
        + 2.0 * gate(T_CTRL, vdd) + t_precharge(vdd, 0.0) + gate(T_CTRL, vdd)
        + gate(T_CTRL, vdd) + gate(T_WORDLINE, vdd) + t_bitline(vdd) + gate(T_TREE, vdd)
        + gate(T_ACK, vdd);
  endfunction

  // return phase, request fall to acknowledge fall
  function automatic real t_return(input real vdd, input real v_low);
    t_return = gate(T_CTRL, vdd) + gate(T_WLDN, vdd) + gate(T_CTRL, vdd)
        + t_precharge(vdd, v_low) + gate(T_CTRL, vdd) + gate(T_ACK, vdd);
  endfunction

  initial begin
    if (SPEED <= 0.0) $fatal(1, "wattsi_model: no corner named %s", CORNER);
    foreach (memory[word]) memory[word] = 'x;
  end

  // ---------------------------------------------------------------- supply

  // The supply is judged in the specification's range only. Outside it the
  // periphery stops and the array's contents are no longer known.
  logic supply_ok;
  assign supply_ok = VDD >= VDD_MIN - 1e-6 && VDD <= VDD_MAX + 1e-6;
  always @(negedge supply_ok) if (VDD < VDD_MIN) foreach (memory[word]) memory[word] = 'x;

  // ---------------------------------------------------------------- sequencer

  logic pdone_iso;
  logic seq_hw_en, seq_hs_en, seq_iso, seq_init, seq_ready;
  logic hw_en, hs_en, iso, init;

  seq sequencer (
      .clk  (CLK),
      .pd   (PD),
      .pdone(pdone_iso),
      .rr   (RR),
      .wr   (WR),
      .ra   (RA),
      .wa   (WA),
      .hw_en(seq_hw_en),
      .hs_en(seq_hs_en),
      .iso  (seq_iso),
      .init (seq_init),
      .ready(seq_ready)
  );

  // output buffers
  always @(seq_hw_en) hw_en <= #(gate(T_SEQ_OUT, VDD)) seq_hw_en;
  always @(seq_hs_en) hs_en <= #(gate(T_SEQ_OUT, VDD)) seq_hs_en;
  always @(seq_iso) iso <= #(gate(T_SEQ_OUT, VDD)) seq_iso;
  always @(seq_init) init <= #(gate(T_SEQ_OUT, VDD)) seq_init;
  always @(seq_ready) READY <= #(gate(T_SEQ_OUT, VDD)) seq_ready;

  // ---------------------------------------------------------------- header

  // VDDP is up t_weak after either step turns on, down at once when both are
  // off, and unknown while an enable is.
  logic header_on, powered;
  always_comb header_on = supply_ok ? (hw_en | hs_en) : 1'b0;

  always @(header_on) begin
    if (header_on !== 1'b1) begin
      disable charging;
      powered = header_on === 1'b0 ? 1'b0 : 1'bx;
    end
  end

  always begin : charging
    wait (header_on === 1'b1 && powered !== 1'b1);
    #(t_weak(VDD));
    powered = 1'b1;
    wait (header_on !== 1'b1);
  end

  // ---------------------------------------------------------------- controller

  // state of the periphery
  logic running;      // powered and out of reset
  logic precharged;   // column 15 above the PDONE trip
  logic [15:0] latch; // output latches
  logic ra_core, wa_core;
  logic writing;      // a wordline pulse is on
  logic [3:0] write_address;
  logic [15:0] write_flips;

  always_comb running = powered === 1'b1 && init === 1'b0;

  // INIT or a lost VDDP ends any access; a cell in mid-flip is left unknown
  always @(running, powered, init) begin
    if (!running) begin
      disable controller;
      ra_core = 1'b0;
      wa_core = 1'b0;
      if (writing) memory[write_address] = memory[write_address] ^ (write_flips & 'x);
      writing = 1'b0;
      if (powered !== 1'b1) begin
        precharged = 1'b0;
        latch = 'x;
      end else if (init === 1'b1) latch = '0;
    end
  end

  // isolation gates
  assign Q = iso ? '0 : latch;
  assign RA = iso ? 1'b0 : ra_core;
  assign WA = iso ? 1'b0 : wa_core;
  assign pdone_iso = iso ? 1'b0 : (powered & precharged);

  // precharge, then one access at a time
  always begin : controller
    wait (powered === 1'b1);
    if (precharged !== 1'b1) begin
      #(t_precharge(VDD, 0.0));
      precharged = 1'b1;
    end
    wait (running && (RR === 1'b1 || WR === 1'b1));
    if (RR === 1'b1 && WR === 1'b1) begin
      broken("RR and WR high together");
      latch = 'x;
      wait (RR !== 1'b1 && WR !== 1'b1);
    end else if (RR === 1'b1) read_access();
    else write_access();
  end

  task automatic read_access();
    logic [3:0] address;
    real vdd, crossed, v_low;
    address = A;

    // RR+ -> PRE- -> WLEN+, RE+ -> wordline at column 15
    vdd = VDD;
    #(gate(T_CTRL, vdd) + gate(T_WORDLINE, vdd));
    latch = 'x;

    // bitline falls to the detector trip in every column
    vdd = VDD;
    #(t_bitline(vdd));
    precharged = 1'b0;
    crossed = $realtime;

    // RDONE+, PDONE- -> PQ- -> RA+
    vdd = VDD;
    #(gate(T_TREE, vdd) + gate(T_ACK, vdd));
    latch = memory[address];
    ra_core = 1'b1;

    // RR- -> WLEN-, RE- -> WLDN+ -> PRE+ -> PQ+ -> RA-
    wait (RR !== 1'b1);
    vdd = VDD;
    v_low = v_after(vdd, $realtime - crossed + gate(T_CTRL, vdd) + gate(T_WLDN, vdd));
    #(t_return(vdd, v_low));
    precharged = 1'b1;
    ra_core = 1'b0;
  endtask

  task automatic write_access();
    logic [3:0] address;
    logic [15:0] data;
    logic good;
    real vdd, crossed, v_low;
    address = A;
    data = D;

    // WR+ -> PRE- -> WE+
    vdd = VDD;
    #(2.0 * gate(T_CTRL, vdd));

    good = 1'b0;
    while (!good) begin
      // drive: every column's driven bitline to the detector trip, WOK+ -> PQ-
      vdd = VDD;
      #(t_drive(vdd));
      precharged = 1'b0;
      vdd = VDD;
      #(gate(T_TREE, vdd));

      // wordline pulse: WLEN+ -> WLUP+, the cells flip
      write_address = address;
      write_flips = (memory[address] ^ data) & ~stuck;
      writing = 1'b1;
      vdd = VDD;
      #(gate(T_WORDLINE, vdd));
      memory[address] = (data & ~stuck) | (memory[address] & stuck);
      writing = 1'b0;

      // RB+ -> WLEN- -> WLDN+ -> WE- -> PRE+ -> PDONE+ -> PQ+
      vdd = VDD;
      #(4.0 * gate(T_CTRL, vdd) + gate(T_WLDN, vdd) + t_precharge(vdd, 0.0) + gate(T_CTRL, vdd));
      precharged = 1'b1;

      // read-back: PRE- -> WLEN+ -> wordline -> every column resolved -> PQ-
      vdd = VDD;
      #(gate(T_CTRL, vdd) + gate(T_WORDLINE, vdd) + t_bitline(vdd));
      precharged = 1'b0;
      crossed = $realtime;
      vdd = VDD;
      #(gate(T_TREE, vdd));
      good = memory[address] === data;

      // wrong read-back: RB-, WLEN- -> WLDN+ -> PRE+ -> PQ+ -> PRE- -> WE+
      if (!good) begin
        retries++;
        vdd = VDD;
        v_low = v_after(vdd, $realtime - crossed + gate(T_CTRL, vdd) + gate(T_WLDN, vdd));
        #(2.0 * gate(T_CTRL, vdd) + gate(T_WLDN, vdd) + t_precharge(vdd, v_low)
          + 3.0 * gate(T_CTRL, vdd));
        precharged = 1'b1;
      end
    end

    // WOK+ -> WA+
    vdd = VDD;
    #(gate(T_ACK, vdd));
    wa_core = 1'b1;

    // WR- -> WLEN-, RB- -> WLDN+ -> PRE+ -> PQ+ -> WA-
    wait (WR !== 1'b1);
    vdd = VDD;
    v_low = v_after(vdd, $realtime - crossed + gate(T_CTRL, vdd) + gate(T_WLDN, vdd));
    #(t_return(vdd, v_low));
    precharged = 1'b1;
    wa_core = 1'b0;
  endtask

  // ---------------------------------------------------------------- client contract

  task automatic broken(input string what);
    violations++;
    $display("%0.3f ns wattsi_model: contract broken: %s", $realtime, what);
  endtask

  always @(posedge RR) if (READY !== 1'b1 || PD !== 1'b0) broken("RR rose without READY, or with PD high");
  always @(posedge WR) if (READY !== 1'b1 || PD !== 1'b0) broken("WR rose without READY, or with PD high");
  always @(A) if (RR === 1'b1 || WR === 1'b1 || RA === 1'b1 || WA === 1'b1) broken("A moved in a handshake");
  always @(D) if (WR === 1'b1 || WA === 1'b1) broken("D moved in a write handshake");

endmodule
