Design review
=============

The plan was reviewed twice before design work, by reading and arithmetic only, each time by
reviewers who had taken no part in it. Every fault below was shown with a concrete failing
case, and the plan was changed as the fix column says. No limit was eased. The tests and runs
that cover each case, with their latest results, are kept in ``doc/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Case
     - Failing case
     - Severity
     - Fix
   * - DR-1
     - Reading before writing: when column 15 already holds D15, its read discharges the
       bitline that its driver pulls, so the wordline closes one gate delay after WE and the
       other columns are not written (0x7FFF over 0x0000).
     - Wrong data, acknowledged
     - Drive first with the wordline off, then open the wordline, then precharge and read
       back.
   * - DR-2
     - At 0.75 V, read currents differ by 30-50 % at one sigma of mismatch, so a column
       much weaker than column 15 has not latched when column 15 completes.
     - Wrong data
     - A read detector in every column, merged by a 16-input C-element tree into RDONE.
   * - DR-3
     - Static gates cannot trip at 0.3, 0.6 and 0.8 VDD as planned; at 0.75 V every skewed
       gate trips within 0.39-0.61 VDD.
     - Margin lost
     - Trip points taken per corner (about 0.6, 0.5 and 0.4 VDD at 1.08 V); the margin at
       RA+ budgeted as the latch-to-detector trip gap plus the bitline's further fall.
   * - DR-4
     - Precharge could open while the column-15 wordline was still high, pulling a
       just-written cell back.
     - Wrong data
     - A far-end wordline sense (WLUP, WLDN) gates the end of the write pulse, the
       precharge and the acknowledges.
   * - DR-5
     - A minimum 6T cell cannot be written at sf 0.75 V 0 C: the pass gate has 0.04-0.13 V of
       overdrive against a pull-up with 0.3 V.
     - Hang
     - Pass gate 0.3 um wide, weak pull-up (L 0.26 um), pull-down at least 1.5 times the
       pass gate.
   * - DR-6
     - A read-back that never matches, or a power-on in a random state, deadlocks the macro
       and keeps the periphery powered.
     - Hang
     - The controller retries on a wrong read-back; the sequencer waits at most 32 periods
       for open handshakes; PD high for 40 periods from power-on reaches OFF from any state.
   * - DR-7
     - A fully registered wake took 7 CLK edges (437.5 ns) against 400 ns.
     - Limit missed
     - The weak header step starts at PD- without a clock; HS_EN and ISO- come from the
       second PD flop; Ready is registered from the PDONE synchroniser: 5 edges.
   * - DR-8
     - Pull-down clamps on Q fight live output drivers at power-down entry and at wake.
     - Supply stall, inrush
     - Always-on isolation gates on Q, RA, WA and PDONE; INIT resets the output latches.
   * - DR-9
     - CI time was budgeted for one deck, not for the runs that the rows expand to.
     - CI over time
     - A run-count budget; decks preload with ``.ic``, save only measured nodes, and stop the
       clock during dwells; the power-down deck starts from a stated state.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Case
     - Failing case
     - Severity
     - Fix
   * - R2-1
     - With the precharge off in idle, bitlines leak for microseconds at ff 1.32 V 70 C. A
       column with fifteen 0s falls far below column 15, whose PDONE still reads high, so
       the next request skips its precharge and reads a low bitline.
     - Wrong data, cell upset
     - The precharge stays on in idle, after INIT- and after every handshake; a request
       releases it only while PDONE is high. The wake bench reads first 2 us after Ready, with the clock stopped.
   * - R2-2
     - RDONE of the previous read is still high when the next read raises RE, because
       nothing waited for it to fall; RA then rises at once with the old word.
     - Wrong data
     - Every handshake ends with a precharge, and RA-/WA- wait for PDONE+ and for RDONE, WOK
       and WBAD low, so a new request always finds the trees reset. The read bench reads
       words of opposite data back to back.
   * - R2-3
     - The retry started on column 15's read detector without DLOW, which a good write can
       produce when the detectors trip in the other order, and it restarted the drive with
       the wordline up and no precharge, pulling both bitlines low.
     - Wrong data
     - The retry starts on the other bitline falling (WBAD, with RDONE), closes the wordline,
       precharges, and only then drives again.
   * - R2-4
     - A write cut off by the sequencer's 32-period bound, with WR still high at wake,
       restarts by itself at INIT- with whatever address and data the client now holds.
     - Wrong word written
     - At wake the sequencer holds INIT high and Ready low until synchronised RR and WR are
       both low.
   * - R2-5
     - The write pulse ends a loop delay after the far-end wordline rises, and only column
       15 was read back, so a weak cell in another column could stay unwritten and be
       acknowledged.
     - Wrong data, acknowledged
     - Every column is read back against its D bit (WOK from an AND tree, WBAD from an OR
       tree), and any wrong column retries. The pulse width is still set by the loop, as no
       6T cell shows its own flip on the bitlines; a cell that needs a longer pulse retries
       without end, and the sequencer's bound still brings power-down.
