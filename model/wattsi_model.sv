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

  // Units: ns, V, fF and uA (fF x V / uA = ns). Each term is fitted at every corner to
  // the model's block benches (model/blocks.tcl, model/fit.tcl): a delay on the
  // alpha-power law K VDD / (VDD - VT)^ALPHA, a current on K (VDD - VT)^ALPHA, the
  // bitline's capacitance and the trips on straight lines A + B VDD. The defaults come
  // from model/wattsi_fit.svh; +wattsi_fit=FILE reads another fit. doc/model.md gives
  // each term's bench.

  // supply
  localparam real VDD_MIN = 0.75;
  localparam real VDD_MAX = 1.32;

  // controller steps (ctrl bench)
  localparam int REQUEST = 0;     // RR+ -> PRE- -> WLEN+
  localparam int ACK = 1;         // ALLB- -> PQ- -> RA+ at the pin
  localparam int CLOSE = 2;       // ALLB- -> RA+ -> RE- -> WLEN-
  localparam int PRE_ON = 3;      // wordline down at the far end -> PRE+
  localparam int RELEASE = 4;     // precharged -> PQ+ -> RA- at the pin
  localparam int WSTART = 5;      // WR+ -> PRE- -> WE+
  localparam int PULSE_ON = 6;    // drive resolved -> PQ- -> WLEN+
  localparam int PULSE_OFF = 7;   // wordline up at the far end -> RB+ -> WLEN-
  localparam int WPRE_ON = 8;     // wordline down at the far end -> WE- -> PRE+
  localparam int READBACK = 9;    // precharged -> PQ+ -> PRE- -> WLEN+
  localparam int WACK = 10;       // read-back resolved -> PQ- -> WA+ at the pin
  localparam int WCLOSE = 11;     // read-back resolved -> WA+ -> WLEN-
  localparam int WPRE_END = 12;   // wordline down -> PRE+ after the read-back
  localparam int WRELEASE = 13;   // precharged -> PQ+ -> WA- at the pin
  // array (array bench)
  localparam int WORDLINE = 14;   // WLEN+ -> the cells of column 15 pulling
  localparam int TREE = 15;       // BL15 at the detector trip -> ALLB-
  localparam int PDONE_READ = 16; // WLEN+ -> PDONE-
  localparam int WLUP = 17;       // WLEN+ -> the wordline up at the far end: WLUP+, WLDN-
  localparam int WLDN = 18;       // WLEN- -> the wordline down at the far end: WLDN+, WLUP-
  localparam int WEBUF = 19;      // WE+ -> the write drivers pulling
  localparam int DRIVE_TREE = 20; // driven BL15 at the trip -> WOK+, ALLB-, PDONE-
  localparam int PREBUF = 21;     // PRE+ -> the precharge pulling, and PDONE's own delay
  localparam int CELL = 22;       // cell read current, uA
  localparam int DRIVE = 23;      // write driver current, uA
  localparam int PRE = 24;        // precharge current, uA
  localparam int CBL = 25;        // bitline capacitance, fF
  // detector (detector bench) and array
  localparam int VR = 26;         // read detector trip over VDD
  localparam int VPDONE = 27;     // BL15 at PDONE's rise over VDD
  localparam int TERMS = 28;

  // header and sequencer, at tt 1.2 V: the gated periphery with its decoupling (3 pF and
  // 10 pF) and the weak PMOS's current into it (cells/header.sp), and the sequencer's output
  // buffers (cells/seq.sp); each scales with the supply as the precharge current and the
  // request
  localparam real C_PERIPHERY = 13000.0;
  localparam real I_WEAK_1V2 = 500.0;
  localparam real T_SEQ_OUT_1V2 = 0.10;

  // fitted terms
  real law_k[TERMS], law_vt[TERMS], law_alpha[TERMS];
  real line_a[TERMS], line_b[TERMS];
  bit loaded[TERMS];

  // model state, open to a bench
  logic [15:0] memory[16];  // the array, on VDD
  logic [15:0] stuck = '0;  // columns whose cells never flip (a write that never reads back)
  int violations = 0;       // client contract broken
  int retries = 0;          // wrong read-backs

  // ---------------------------------------------------------------- fit

  function automatic string term_name(input int term);
    case (term)
      REQUEST: term_name = "REQUEST";
      ACK: term_name = "ACK";
      CLOSE: term_name = "CLOSE";
      PRE_ON: term_name = "PRE_ON";
      RELEASE: term_name = "RELEASE";
      WSTART: term_name = "WSTART";
      PULSE_ON: term_name = "PULSE_ON";
      PULSE_OFF: term_name = "PULSE_OFF";
      WPRE_ON: term_name = "WPRE_ON";
      READBACK: term_name = "READBACK";
      WACK: term_name = "WACK";
      WCLOSE: term_name = "WCLOSE";
      WPRE_END: term_name = "WPRE_END";
      WRELEASE: term_name = "WRELEASE";
      WORDLINE: term_name = "WORDLINE";
      TREE: term_name = "TREE";
      PDONE_READ: term_name = "PDONE_READ";
      WLUP: term_name = "WLUP";
      WLDN: term_name = "WLDN";
      WEBUF: term_name = "WEBUF";
      DRIVE_TREE: term_name = "DRIVE_TREE";
      PREBUF: term_name = "PREBUF";
      CELL: term_name = "CELL";
      DRIVE: term_name = "DRIVE";
      PRE: term_name = "PRE";
      CBL: term_name = "CBL";
      VR: term_name = "VR";
      VPDONE: term_name = "VPDONE";
      default: term_name = "";
    endcase
  endfunction

  function automatic int term_index(input string name);
    term_index = -1;
    for (int term = 0; term < TERMS; term++) if (term_name(term) == name) term_index = term;
  endfunction

  // a term's fit: K, VT, ALPHA for a law, A, B for a line
  task automatic set_term(input string name, input real first, input real second, input real third);
    int term;
    term = term_index(name);
    if (term < 0) $fatal(1, "wattsi_model: no term named %s", name);
    if (term >= CBL) begin
      line_a[term] = first;
      line_b[term] = second;
    end else begin
      law_k[term] = first;
      law_vt[term] = second;
      law_alpha[term] = third;
    end
    loaded[term] = 1'b1;
  endtask

  `include "model/wattsi_fit.svh"

  // a fit written by model/fit.tcl: NAME KIND FIRST SECOND THIRD a line, # for a comment
  task automatic read_fit(input string path);
    int file, count;
    string line, name, kind;
    real first, second, third;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "wattsi_model: cannot read the fit %s", path);
    while ($fgets(line, file) > 0) begin
      count = $sscanf(line, "%s %s %f %f %f", name, kind, first, second, third);
      if (count >= 1 && name != "#") begin
        if (count != 5) $fatal(1, "wattsi_model: cannot read '%s' in %s", line, path);
        set_term(name, first, second, third);
      end
    end
    $fclose(file);
  endtask

  string fit_path;
  initial begin
    if ($value$plusargs("wattsi_fit=%s", fit_path)) read_fit(fit_path);
    else default_fit(CORNER);
    foreach (loaded[term]) if (!loaded[term]) $fatal(1, "wattsi_model: term %0d has no fit", term);
    foreach (memory[word]) memory[word] = 'x;
  end

  // ---------------------------------------------------------------- timing

  // overdrive, held above 50 mV so that a supply below the range gives long delays rather
  // than no number at all
  function automatic real overdrive(input real vdd, input real vt);
    overdrive = vdd - vt < 0.05 ? 0.05 : vdd - vt;
  endfunction

  function automatic real delay(input int term, input real vdd);
    delay = law_k[term] * vdd / overdrive(vdd, law_vt[term]) ** law_alpha[term];
  endfunction

  function automatic real current(input int term, input real vdd);
    current = law_k[term] * overdrive(vdd, law_vt[term]) ** law_alpha[term];
  endfunction

  function automatic real line(input int term, input real vdd);
    line = line_a[term] + line_b[term] * vdd;
  endfunction

  function automatic real max2(input real a, input real b);
    max2 = a > b ? a : b;
  endfunction

  // bitline from its precharged level to the read detector trip: C_bl dV_r / I_cell
  function automatic real t_bitline(input real vdd);
    t_bitline = line(CBL, vdd) * (1.0 - line(VR, vdd)) * vdd / current(CELL, vdd);
  endfunction

  // WLEN+ to every column resolved and PDONE down, so that PQ falls
  function automatic real t_resolve(input real vdd);
    t_resolve = max2(delay(WORDLINE, vdd) + t_bitline(vdd) + delay(TREE, vdd), delay(PDONE_READ, vdd));
  endfunction

  // WE+ to the driven bitlines at the trip
  function automatic real t_drive(input real vdd);
    t_drive = delay(WEBUF, vdd) + line(CBL, vdd) * (1.0 - line(VR, vdd)) * vdd / current(DRIVE, vdd);
  endfunction

  // PRE+ to column 15 precharged (PDONE, ALLB and QUIET up) from v_low
  function automatic real t_precharge(input real vdd, input real v_low);
    t_precharge = delay(PREBUF, vdd)
        + line(CBL, vdd) * max2(line(VPDONE, vdd) * vdd - v_low, 0.0) / current(PRE, vdd);
  endfunction

  // bitline level once the cell has pulled it for t past the detector trip
  function automatic real v_after(input real vdd, input real t);
    v_after = line(VR, vdd) * vdd - current(CELL, vdd) * t / line(CBL, vdd);
    if (v_after < 0.0) v_after = 0.0;
  endfunction

  // header weak step charging the periphery
  function automatic real t_weak(input real vdd);
    t_weak = C_PERIPHERY * vdd / (I_WEAK_1V2 * current(PRE, vdd) / current(PRE, 1.2));
  endfunction

  function automatic real t_seq_out(input real vdd);
    t_seq_out = T_SEQ_OUT_1V2 * delay(REQUEST, vdd) / delay(REQUEST, 1.2);
  endfunction

  // read access, RR+ to RA+
  function automatic real t_read_access(input real vdd);
    t_read_access = delay(REQUEST, vdd) + t_resolve(vdd) + delay(ACK, vdd);
  endfunction

  // write, WR+ to WA+, with a right read-back: drive, wordline pulse, precharge from
  // ground, read-back
  function automatic real t_write(input real vdd);
    t_write = delay(WSTART, vdd) + t_drive(vdd) + delay(DRIVE_TREE, vdd)
        + delay(PULSE_ON, vdd) + delay(WLUP, vdd) + delay(PULSE_OFF, vdd) + delay(WLDN, vdd)
        + delay(WPRE_ON, vdd) + t_precharge(vdd, 0.0)
        + delay(READBACK, vdd) + t_resolve(vdd) + delay(WACK, vdd);
  endfunction

  // ---------------------------------------------------------------- supply

  // The supply is judged in the specification's range only. Outside it the periphery
  // stops and the array's contents are no longer known.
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
  always @(seq_hw_en) hw_en <= #(t_seq_out(VDD)) seq_hw_en;
  always @(seq_hs_en) hs_en <= #(t_seq_out(VDD)) seq_hs_en;
  always @(seq_iso) iso <= #(t_seq_out(VDD)) seq_iso;
  always @(seq_init) init <= #(t_seq_out(VDD)) seq_init;
  always @(seq_ready) READY <= #(t_seq_out(VDD)) seq_ready;

  // ---------------------------------------------------------------- header

  // VDDP is up t_weak after either step turns on, down at once when both are off, and
  // unknown while an enable is.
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
  logic precharged;   // column 15 precharged: PDONE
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

  // The bitline of the slowest column passes the detector trip t_bitline after the
  // wordline reaches its cells; crossed keeps that time, to know how low the bitline has
  // gone when the wordline falls.
  real crossed;

  task automatic resolve(input real vdd);
    crossed = $realtime + delay(WORDLINE, vdd) + t_bitline(vdd);
    #(t_resolve(vdd));
    precharged = 1'b0;
  endtask

  task automatic read_access();
    logic [3:0] address;
    real vdd;
    address = A;

    // RR+ -> PRE- -> WLEN+, RE+: the latches open
    vdd = VDD;
    #(delay(REQUEST, vdd));
    latch = 'x;

    // wordline, bitlines, detectors and tree: every column resolved, PDONE- -> PQ-
    resolve(VDD);

    // PQ- -> RA+, the latches hold the word
    vdd = VDD;
    #(delay(ACK, vdd));
    latch = memory[address];
    ra_core = 1'b1;

    // RA+ -> RE- -> WLEN- -> WLDN+ -> PRE+ -> PQ+: the read ends on its own completion
    vdd = VDD;
    #(max2(delay(CLOSE, vdd) - delay(ACK, vdd), 0.0) + delay(WLDN, vdd));
    #(delay(PRE_ON, vdd) + t_precharge(vdd, v_after(vdd, $realtime - crossed)));
    precharged = 1'b1;

    // RR- and PQ+ -> RA-
    wait (RR !== 1'b1);
    vdd = VDD;
    #(delay(RELEASE, vdd));
    ra_core = 1'b0;
  endtask

  task automatic write_access();
    logic [3:0] address;
    logic [15:0] data;
    logic good;
    real vdd;
    address = A;
    data = D;

    // WR+ -> PRE- -> WE+
    vdd = VDD;
    #(delay(WSTART, vdd));

    good = 1'b0;
    while (!good) begin
      // drive: every column's driven bitline past the trip, WOK+ and PQ-
      vdd = VDD;
      #(t_drive(vdd) + delay(DRIVE_TREE, vdd));
      precharged = 1'b0;

      // PQ- -> WLEN+ -> WLUP+: the cells flip
      write_address = address;
      write_flips = (memory[address] ^ data) & ~stuck;
      writing = 1'b1;
      vdd = VDD;
      #(delay(PULSE_ON, vdd) + delay(WLUP, vdd));
      memory[address] = (data & ~stuck) | (memory[address] & stuck);

      // WLUP+ -> RB+ -> WLEN- -> WLDN+
      vdd = VDD;
      #(delay(PULSE_OFF, vdd) + delay(WLDN, vdd));
      writing = 1'b0;

      // WLDN+ -> WE- -> PRE+, precharge from ground -> PQ+
      vdd = VDD;
      #(delay(WPRE_ON, vdd) + t_precharge(vdd, 0.0));
      precharged = 1'b1;

      // read-back: PQ+ -> PRE- -> WLEN+, every column resolved -> PQ-
      vdd = VDD;
      #(delay(READBACK, vdd));
      resolve(VDD);
      good = memory[address] === data;

      // wrong read-back: WBAD+ -> RB- -> WLEN- -> WLDN+ -> PRE+ -> PQ+ -> PRE- -> WE+,
      // each step timed as its counterpart in a right read-back
      if (!good) begin
        retries++;
        vdd = VDD;
        #(delay(WCLOSE, vdd) + delay(WLDN, vdd));
        #(delay(WPRE_END, vdd) + t_precharge(vdd, v_after(vdd, $realtime - crossed)));
        precharged = 1'b1;
        vdd = VDD;
        #(delay(READBACK, vdd));
      end
    end

    // WOK+ -> WA+
    vdd = VDD;
    #(delay(WACK, vdd));
    wa_core = 1'b1;

    // WA+ -> WLEN-, RB- -> WLDN+ -> PRE+ -> PQ+
    vdd = VDD;
    #(max2(delay(WCLOSE, vdd) - delay(WACK, vdd), 0.0) + delay(WLDN, vdd));
    #(delay(WPRE_END, vdd) + t_precharge(vdd, v_after(vdd, $realtime - crossed)));
    precharged = 1'b1;

    // WR- and PQ+ -> WA-
    wait (WR !== 1'b1);
    vdd = VDD;
    #(delay(WRELEASE, vdd));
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
