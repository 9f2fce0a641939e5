# Review table

Each case of the design review (`doc/design_review.rst`), the test or run that covers it,
its latest result and the run that made it. Figures are from the schematic (no block is
drawn yet). "CI" means the sign-off run, `signoff run signoff/wattsi.toml`; "tt run" means
`signoff sim signoff/wattsi.toml BENCH --corner tt --samples 0 --at vdd=1.2`; "make review"
means `make review` (`benches/review.mk`), which runs the block decks of DR-3 and DR-5 at
the locked corners. Cases whose test is not built yet stand on `signoff/pending` under a
`review-` key.

| case | test or run | latest result | run |
|---|---|---|---|
| DR-1 | `benches/write.sp`: 0x7FFF over 0x0000, 0x8000 over 0xFFFF and the reverse, read back; reports the wordline/WE overlap at column 0 | all six writes acknowledged with one drive pulse each; the four words read back with 0 bit errors of 64, at tt 1.2 V and in the runs at 1.08 V that completed (tt, ss and ff, 0 and 70 C); wordline/WE overlap at column 0 8193 ps at tt 1.2 V (by design: the drive stays on through the wordline pulse) | CI, 2026-12-20 |
| DR-1 at sf 0.75 V | the same deck at sf, 0.75 V | not run yet | pending `review-dr1-sf` |
| DR-2 | read detector in every column and a C-element tree (`cells/outlatch.sp`, `cells/ctree.sp`); `read_margin_mismatch` (20 fixed-seed samples at tt) in CI; the read deck at ss, sf and fs 0.75 V with 20 samples | 20 samples at tt 1.2 V: worst margin 492 mV, no bit errors; the 0.75 V samples are not run yet | CI, 2026-12-20; pending `review-dr2-mismatch` |
| DR-3 | `benches/blocks/trips.sp` and `benches/blocks/pdone_trip.sp` at all five corners | latch trip above detector trip by 116 mV (ss) to 313 mV (ff); PDONE trip 0.557 (fs) to 0.661 (ff) of VDD, above the latch trip at every corner | make review, 2026-12-20 |
| DR-3, bitline at PDONE+ and RE+ | column 15's bitline logged by the read deck at PDONE+ and RE+ | not built: the read deck does not save PDONE or RE yet | pending `review-dr3-bitline` |
| DR-4 | `benches/write.sp` reports `wl_precharge_overlap_ps`, any wordline above 0.3 VDD while column 15's precharge gate is below 0.7 VDD | 0 ps in every write run that completed (tt 1.2 V; tt, ss and ff at 1.08 V, 0 and 70 C) | CI, 2026-12-20 |
| DR-5 | `benches/blocks/write_trip.sp`: least level of a 1 ns wordline pulse that writes the cell through the real driver | wordline to spare: 500.6 mV (tt), 124.8 mV (sf 0.75 V 0 C), 110.7 mV (ss 0.75 V 0 C) | make review, 2026-12-20 |
| DR-5, march at sf | `bit_errors` at sf 0.75 V in CI | pending with the rows at 0.75 V | CI |
| DR-6, retry | `make review-retry`: the write bench at tt on a copy whose column-15 write foot is 0.15/1.30 um (`tests/faults/column15_hard_to_write.patch`) | the first write drives at 189.2 ns, reads back wrong and drives again at 204.5 ns: 2 drive pulses, no WA; the run then stops with a timestep too small at 206.5 ns, inside the second drive | `make review-retry`, tt 1.2 V 27 C, 2026-12-20 (figures from the waveform the run left) |
| DR-6, power-on | `tests/seq_reset.sv` in Icarus: from unknown registers and inputs, 40 periods of PD high reach off with no unknown output | passes | `make tests`, 2026-12-20 |
| DR-6, drain bound | `tests/seq_reset.sv`: RR held high through a power-down; INIT after 32 periods of draining, off four edges later | passes | `make tests`, 2026-12-20 |
| DR-6, drain bound on the model | the sequencer's self-checking bench around the model, holding WR with WA never rising | not built | pending `logic-bench` |
| DR-7 | `benches/wake.sp`: every PD- 1 ns after a CLK edge, t_wake worst of three | t_wake 311.3 to 311.5 ns, worst of three (five CLK edges), at eight of the ten runs at 1.08 V; at ff (0 and 70 C) the run stops with a timestep too small at the first read after the idle | wake run, `signoff sim signoff/wattsi.toml wake --samples 0`, 2026-12-20 |
| DR-7, logic | the logic bench placing PD- 1 ns after, mid-period and 1 ns before an edge | not built | pending `logic-bench` |
| DR-8 | `benches/wake.sp`: 0xFFFF read before power-down; `i_strong_peak_ma` and `vddp_weak_end_v` | 0.23 to 0.32 mA peak at the strong step; VDDP 1.079 to 1.080 V when the weak step ends (0.2 us dwells leave VDDP near VDD); eight runs at 1.08 V, none at ff | wake run, 2026-12-20 |
| DR-8, pd | `benches/pd.sp` starts from the operating point in power-down, where the output latches sit on the unpowered VDDP; a read before power-down cannot change that state, so the deck does not read | `i_pd_ua` 0.449 uA at ff (1.32 V, 70 C), 0.012 to 0.126 uA at the other corners; the deck powers on from 0 V with PD high, so VDDP and the bitlines start empty | CI, 2026-12-20 |
| DR-9 | each run's time printed in the CI log (`.ci/run`), against the plan's budget | against the plan's 1.5 to 8 CPU-min a run: march 38 to 41 min (48 operations), read 2.4 to 3.6 min, write 14 to 17 min, pd 1.2 to 1.6 min, each with seven other runs beside it; the whole run 95 min wall (578 CPU-min) with other runs beside it for its last hour, against the plan's 30. The wake run's full runs took 23 to 25 min each with nine beside them. Over budget: open | CI, 2026-12-20; wake run |
| R2-1 | `benches/wake.sp`: first read 2 us after the last wake, clock stopped | 0 bit errors, 256 bits read, at eight runs at 1.08 V; at ff the first read after the 2 us idle stops with a timestep too small | wake run, 2026-12-20 |
| R2-2 | `benches/read.sp`: words of opposite data (word 0, 0x5555; word 15, 0xAAAA) read back to back | 0 bit errors in every read run that completed (all ten at 1.08 V, tt, ff and sf at their corner supplies, 20 samples at tt); worst t_access 3.81 ns at ss 1.08 V 0 C | CI, 2026-12-20 |
| R2-3 | the retry path in the controller's equations, checked by `tests/ctrl_explore.tcl` over every reachable state; the DR-6 copy above forces a failed write | equations: passes; the copy shows the second drive after a wrong read-back, but its run stops inside that drive, so the repair is not yet shown | `make tests`; `make review-retry`; pending `review-dr6-retry` |
| R2-4 | `tests/seq_reset.sv`: a wake with RR still high holds INIT high and Ready low until RR falls | passes | `make tests`, 2026-12-20 |
| R2-4, logic bench | the same sequence in the sequencer's self-checking bench | not built | pending `logic-bench` |
| R2-5 | 16-bit read-back compare (WOK, WBAD) built; the write deck with mismatch at sf 0.75 V | not run | pending `review-r2-5-write-mismatch` |
