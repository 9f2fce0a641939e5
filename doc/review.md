# Review table

Each case of the design review (`doc/design_review.rst`) and of the third review (DR-10 to
DR-13, R3-1 to R3-5), the test or run that shows it, its latest result and the run that made it.
The runs are named thus:

- "review run" is a run of 2026-12-20 on the rebuilt controller and completion trees
  (`doc/ctrl.md`): the schematic periphery with the extracted core (capacitance), steps of
  at most 0.25 ns at a charge tolerance of 1e-15 C; the row gives its command.
- "KLU review run" is the same, on the circuit that solves every whole-macro deck with KLU
  (commit "Whole-macro decks solve with KLU"), run from 2026-12-20 22:44 to 2026-12-21 with
  at most three runs of these beside each other on a machine shared with other work; each
  row gives its make target and command. Its tables come from `benches/review_runs.tcl`,
  which reads every run of a `signoff sim` folder, also one that ngspice stopped early.
- "CI" is the sign-off run of `.ci/run` on a clean clone of 2026-12-21 (commit 4880402; the
  runs of commits 3adbb74 and f5c4e8c gave the same read, pd and model figures):
  the schematic periphery with the extracted core, KLU, the write bench at a 0.1 ns step
  bound and the others at 0.25 ns, the wake bench's bound lifted between accesses.
- "make review" is `make review` (`benches/review.mk`), the block decks of DR-3 and DR-5 at
  the locked corners, and "make crossed" is `make crossed`, below; both are block decks on
  the schematic, which the controller's rebuild does not enter.
- "logic bench" is `signoff sim signoff/wattsi.toml logic --samples 0`, the sequencer's
  self-checking bench around its timed model and its reset test, in Icarus.

Where a mismatch run was stopped at the end of its time, the samples that finished are
given and the rest were not run. The read figures at ss 0.75 V of the review runs were read
from Ready's lasting rise, as `benches/figures.tcl` then failed on a Ready glitch in the
supply ramp there; it now starts at Ready's first rise after 10 ns (`doc/design-notes.md`,
Benches), and the KLU review runs use it as it stands. Cases whose test is not built or not
yet run stand on `signoff/pending` under a `review-` key.

| case | test or run | latest result | run |
|---|---|---|---|
| DR-1 | `benches/directed.sp` (`benches/review.toml`): 0x7FFF over 0x0000, 0x8000 over 0xFFFF, then 0x0000 and 0xFFFF, each with column 15 already holding its bit, and two words that flip all 16 bits; the four directed words read back; reports the wordline/precharge overlap at column 15 and the wordline/WE overlap at column 0. Run: `make review-dr1`, that is `signoff sim benches/review.toml directed --corner CORNER --samples 0 --out build/review-dr1/CORNER` at tt, then sf | tt 1.2 V 27 C: 0 bit errors of 64 bits read; 6 drive pulses for 6 writes, WA after each; worst write time 8.60 ns; wordline/precharge overlap 0 ps; wordline/WE overlap 8937 ps (by design: the drive stays on through the wordline pulse); 4.42 pJ for the worst flipping write; the run ran to its end (283.2 ns, 458 s of analysis) | review run, tt, 2026-12-20 |
| DR-1 at sf 0.75 V | the same run at sf: `make review-dr1-sf`, that is `signoff sim benches/review.toml directed --corner sf --samples 0 -j 1 --out build/review-dr1/sf` | sf 0.75 V 0 C: 0 bit errors of 64 bits read; 6 drive pulses for 6 writes (no retry), WA after each, 0 unanswered writes; worst write time 38.84 ns; wordline/precharge overlap 0 ps; wordline/WE overlap 37,697 ps (by design, as at tt); 1.67 pJ for the worst flipping write; the run ran to its end (475.5 s of analysis) | KLU review run, sf, 2026-12-20 |
| DR-2 | read detector in every column and a C-element tree (`cells/outlatch.sp`, `cells/ctree.sp`); `benches/read.sp` (word 0, 0x5555, then word 15, 0xAAAA, D held at the complement of each) with 20 fixed-seed mismatch samples at ss, sf and fs 0.75 V, each at its corner's own temperature: `make review-mismatch` (`make review-mismatch-C` for one corner), that is `signoff sim signoff/wattsi.toml read --corner C --at vdd=0.75 --at temp=T --samples 20 -j 1 --out build/review-mismatch/C` (T 0 C at ss and sf, 70 C at fs); per sample under Mismatch runs, below | every run ran to its end: the nominal run and all 20 samples at each corner. ss 0.75 V 0 C: worst margin 175.61 mV at column 5 (sample 13), 194.72 mV at column 15 without mismatch; access 15.19 to 16.25 ns. sf 0.75 V 0 C: worst 263.74 mV at column 7 (sample 9), 283.30 mV without mismatch; access 9.59 to 10.20 ns. fs 0.75 V 70 C: worst 231.08 mV at column 5 (sample 13), 249.88 mV without mismatch; access 7.68 to 7.95 ns. At every corner 0 bit errors, 0 unanswered reads and 0 untripped columns in every run. The specification's 150 mV is met in every sample; the least, at ss, is 25.6 mV above it, and falls by 19 mV from the nominal run over 20 samples | KLU review runs, 2026-12-20 and 21 |
| DR-2 at tt | `read_margin_mismatch` (20 fixed-seed samples at tt) in CI | worst margin 486.2 mV of 20 samples (sample 4), no bit errors | CI |
| DR-6, retry | `make review-retry` (`benches/review.mk`) runs the write bench (two writes that flip all 16 bits, words 0 and 15, each read back) on a copy with a deliberate test bug, `tests/faults/column15_flipped_back.patch`: 2 kohm from word 0's column-15 cell (its q node) to ground, from the first fall of wordline 0 to the next end of column 15's precharge, so the cell is flipped back once after its first write has driven and pulsed its wordline. The same bench runs on this tree for each write's time without the retry, both as `signoff sim signoff/wattsi.toml write --corner C --samples 0 -j 1 --at vdd=V --at temp=T`, and `benches/write_attempts.tcl` gives each write's time and drive pulses from both. `make review-retry RETRY_CORNER=ss` runs it at ss 0.75 V 0 C. This patch replaces `column15_hard_to_write.patch` (column 15's write foot 0.15/1.30 um), which no longer failed a write, as the controller waits for column 15's own drive detector and a weak foot only stretches the drive (2 drive pulses for 2 writes, 2026-12-20). "The DR-6 copy" in the rows of DR-4, DR-10 and DR-12 is that earlier copy | tt 1.2 V 27 C: the cell was written at 190.5 ns and flipped back at 191.8 ns, and its read-back (wordline 195.0 to 197.2 ns) was wrong. The second drive started at 200.1 ns and wrote the cell at 201.9 ns, its read-back was right, and WA rose at 208.0 ns, 8.0 ns after the second drive. 3 drive pulses for 2 writes (2 for word 0, 1 for word 15), 0 bit errors of 32 bits read, wordline/precharge overlap 0 ps. The run ran to its end (192.4 s of analysis). Word 0's write took 19.91 ns against 8.53 ns on this tree, so the retry costs 11.38 ns. Word 15's write took 8.46 against 8.48 ns, and the worst write's energy was 8.54 against 4.38 pJ. ss 0.75 V 0 C: the cell was written at 330.9 ns and flipped back at 340.1 ns, with a wrong read-back (wordline 366.3 to 383.8 ns). The second drive started at 406.9 ns and wrote the cell at 420.2 ns, and WA rose at 467.7 ns, 60.8 ns after it. 3 drive pulses for 2 writes, 0 bit errors of 32 bits read, overlap 0 ps, and the run ran to its end (302.4 s of analysis). Word 0's write took 154.02 ns against 64.84 ns, so the retry costs 89.18 ns. Word 15's took 64.00 against 63.99 ns, and the worst energy was 3.18 against 1.65 pJ. These runs gave the client's wait on one handshake a bound of 200 ns; with the 100 ns bound of that time, the retried write at ss was cut off unanswered, its second drive having started 93.3 ns after WR rose. Every bench's bound is now 250 ns (`benches/program.tcl`, `doc/design-notes.md`) | `make review-retry` and `make review-retry RETRY_CORNER=ss`, 2026-12-21, schematic periphery, extracted core |
| DR-3 | `benches/blocks/trips.sp` and `benches/blocks/pdone_trip.sp` at all five corners | latch trip above detector trip by 116 mV (ss) to 313 mV (ff); PDONE trip 0.557 (fs) to 0.661 (ff) of VDD, above the latch trip at every corner | make review, 2026-12-20; the same figures at the locked corners in make crossed, 2026-12-20 |
| DR-3 at the crossings | the same two decks at the eight crossings (below) | latch trip above detector trip by 107.5 mV (fs 0.75 V 0 C) to 313.2 mV; PDONE trip above the latch trip by 35.7 mV (fs 0.75 V 0 C) to 149.6 mV | make crossed, 2026-12-20 |
| DR-3, bitline at PDONE+ and RE+ | column 15's lower bitline at each rise of PDONE and of RE, least over the run (`bl15_at_pdone_v`, `bl15_at_re_v` of `benches/figures.tcl`, read deck) | at 0.75 V, every KLU review run of the read (ss, sf, fs with mismatch, and the crossings at 0.75 V): at PDONE+ 0.739 V (fs, sample 13) to 0.748 V, at most 11 mV below the supply; 1.179 V at tt 1.2 V and 1.290 to 1.300 V at 1.32 V, 20 to 30 mV below. At RE+ the bitline sits at or a few mV above the supply (0.758 to 0.765 V at 0.75 V). Column 15 is precharged when its detector and the latches are armed | KLU review runs, 2026-12-20 and 21 (DR-2 and the crossed read below) |
| DR-4 | `benches/write.sp` and `benches/directed.sp` report `wl_precharge_overlap_ps`, any wordline above 0.3 VDD while column 15's precharge gate is below 0.7 VDD | 0 ps in the DR-1 run at tt 1.2 V (six writes) and in the DR-6 copy at tt (two writes); 0 ps, 0 bit errors and one drive pulse a write in the ten CI write runs that completed (the run at ss 1.08 V 0 C stopped in its first read-back read) | review runs, tt, 2026-12-20; CI |
| DR-5 | `benches/blocks/write_trip.sp`: least level of a 1 ns wordline pulse that writes the cell through the real driver | wordline to spare: 500.6 mV (tt), 124.8 mV (sf 0.75 V 0 C), 110.7 mV (ss 0.75 V 0 C) | make review, 2026-12-20; the same figures in make crossed, 2026-12-20 |
| DR-5 at the crossings | the same deck at the eight crossings (below) | wordline to spare: 112.5 mV at ss 0.75 V 0 C with best-case resistors and capacitors, the least of the crossings (110.7 mV at the locked ss corner); 151.2 mV at ss 0.75 V 70 C, 163.5 mV at sf 0.75 V 70 C | make crossed, 2026-12-20 |
| DR-5, march at sf | the whole march at sf 0.75 V 0 C, outside CI (make march; out of reach in CI's time) | 0 bit errors, 512 bits read: every cell written both ways at sf 0.75 V | `signoff sim signoff/wattsi.toml march --corner sf --at vdd=0.75 --samples 0`, 2026-12-20 |
| DR-6, power-on | `tests/seq_reset.sv` in Icarus: from unknown registers and inputs, 40 periods of PD high reach off with no unknown output | passes (`make tests`: 215 passed, 0 failed); the logic bench's reset test: 0 unknown bits | `make tests`, 2026-12-20; logic bench, 2026-12-20 |
| DR-6, drain bound | `tests/seq_reset.sv`: RR held high through a power-down; INIT after 32 periods of draining, off four edges later | passes | `make tests`, 2026-12-20 |
| DR-6, drain bound on the model | `tests/logic/bench.sv`: a write that never reads back right (WA never rises, the model retries), held through a power-down | passes: off within 40 periods, INIT at the drain bound, WA never rose; the other 15 words intact and the word written again after the wake (143 checks, 0 failures in the whole bench) | logic bench, 2026-12-20 |
| DR-7 | `benches/wake.sp`: every PD- 1 ns after a CLK edge, t_wake worst of three | t_wake 310.6 to 311.9 ns at all ten runs at 1.08 V (five corners, 0 and 70 C) | CI |
| DR-7, logic | `tests/logic/bench.sv`: wakes with PD- 1 ns after, mid-period and 1 ns before an edge | passes (143 checks, 0 failures) | logic bench, 2026-12-20 |
| DR-8 | `benches/wake.sp`: 0xFFFF read before power-down; `i_strong_peak_ma` and `vddp_weak_end_v` | 0.25 to 0.41 mA peak at the strong step; VDDP 1.0788 to 1.0800 V when the weak step ends; all ten runs at 1.08 V | CI |
| DR-8, pd | `benches/pd.sp` starts from the operating point in power-down, where the output latches sit on the unpowered VDDP; a read before power-down cannot change that state, so the deck does not read | `i_pd_ua` 0.474 uA at ff (1.32 V, 70 C), 0.015 to 0.122 uA at the other corners | CI |
| DR-9 | each run's time printed in the CI log (`.ci/run`), against the plan's budget | CI of 2026-12-21 (commit 4880402), eight runs side by side, KLU: read 100 to 144 s of analysis a run, write 206 to 227 s (at the 0.1 ns bound), wake 468 to 521 s, pd 29 to 33 s, sine 573 s, the model bench 1,940 s over its five corners, the march stopped after 15 seconds a run; the whole run 36 minutes wall, 13,851 CPU-s of ngspice with the model bench's runs | CI |
| DR-10 | the controller's exhaustive check (`tests/ctrl_explore.tcl`), which resets RB on WA with WR low and on a wrong read-back; one drive pulse a write in back-to-back writes | the check passes (`make tests`: 215 passed, 0 failed); back-to-back writes: 6 drive pulses for 6 writes in the DR-1 run at tt 1.2 V, and 2 for 2 in the DR-6 copy at tt | `make tests`, 2026-12-20; review runs, tt, 2026-12-20 |
| DR-11 | PQ falls only on PDONE low with RDONE high (`doc/ctrl.md`); `benches/read.sp` holds D at the complement of every word read; the read deck at ss, sf and fs 0.75 V with mismatch | see DR-2 above: every read of the 63 runs resolved all 16 columns (0 untripped) with 0 bit errors, and so did every read of the whole-macro read at the crossings (below) | KLU review runs, 2026-12-20 and 21 |
| DR-12 | `make energy` (`benches/energy.mk`): a flipping write at tt 1.2 V split by block and phase | 4.38 pJ against 4 pJ: precharge row 1.49, output latches 0.96, completion trees 0.61, controller 0.60, decoder 0.23, wordline sense 0.19 pJ (schematic core, before the completion trees were halved); with the extracted core the write bench gives 4.42 pJ (DR-1 run) and 4.41 pJ (DR-6 copy) at tt | `make energy`, 2026-12-20; review runs; pending `write_energy` |
| DR-13 | the cost per operation (time points and Newton iterations per read and write, at tt and at ss 0.75 V), and each run's time in the CI log | read bench at tt: power-on 2,952 iterations and 958 accepted time points, the two reads 783 and 776 iterations (`rusage` at each step); the write bench at tt 1.2 V, its two writes 1,437 and 1,392 iterations and 194 and 186 accepted time points; a whole-macro iteration 30 ms with KLU and 44 ms without, side by side on a busy machine (133.9 against 196.8 s for the same 4,511 iterations); the whole march at tt 1.2 V 2,305 CPU-s for 64 operations (`doc/design-notes.md`, Benches) | design notes, 2026-12-20; CI, 2026-12-21 |
| R2-1 | `benches/wake.sp`: first read 2 us after the last wake, clock stopped | 0 bit errors, 256 bits read, at all ten runs at 1.08 V | CI |
| R2-2 | `benches/read.sp`: words of opposite data (word 0, 0x5555; word 15, 0xAAAA) read back to back | 0 bit errors in every read of the CI (15 runs and 20 samples) and of the mismatch runs at ss, sf and fs 0.75 V below; worst t_access 3.354 ns at ss 1.08 V 0 C | CI; KLU review runs |
| R2-3 | the retry path in the controller's equations, checked by `tests/ctrl_explore.tcl` over every reachable state; on transistors, the DR-6 copy above, whose column-15 cell of word 0 loses its first write | equations: pass. Transistors: the wrong read-back in column 15 sends the controller back to the drive, the second attempt reads back right and WA rises, with 0 bit errors and 3 drive pulses for 2 writes, at tt 1.2 V 27 C and at ss 0.75 V 0 C. The retry costs 11.38 ns at tt (19.91 against 8.53 ns) and 89.18 ns at ss (154.02 against 64.84 ns) | `make tests`, 2026-12-20; `make review-retry` and `make review-retry RETRY_CORNER=ss`, 2026-12-21, schematic periphery, extracted core |
| R2-4 | `tests/seq_reset.sv`: a wake with RR still high holds INIT high and Ready low until RR falls | passes | `make tests`, 2026-12-20 |
| R2-4, logic bench | the same sequence in `tests/logic/bench.sv` | passes (143 checks, 0 failures) | logic bench, 2026-12-20 |
| R3-1 | stacks at most three devices deep in the controller, the completion trees and the wordline sense (`doc/ctrl.md`, `doc/design-notes.md`) | read from the netlists and the design notes; no check counts stack depth | not a run |
| R2-5 | 16-bit read-back compare (WOK, WBAD); `benches/write.sp` (two writes that flip all 16 bits, words 0 and 15, each read back) with 20 fixed-seed mismatch samples at sf 0.75 V 0 C: `make review-write-mismatch`, that is `signoff sim signoff/wattsi.toml write --corner sf --at vdd=0.75 --at temp=0 --samples 20 -j 1 --out build/review-r25`; per sample under Mismatch runs, below | the nominal run and 19 of 20 samples ran to their end: 0 bit errors of 32 bits read in each, 2 drive pulses for 2 writes in each (no retry), 0 unanswered writes, wordline/precharge overlap 0 ps, write time 38.29 to 40.32 ns (worst sample 12), 1.65 to 1.67 pJ. Sample 13 stopped with a timestep too small at 266.49 ns (166 s of analysis), in the second write (word 15), as column 15's precharge turned on after the drive pulse (WE0 down at 265.1 ns, the precharge gate through 0.46 V at 265.7 ns); both writes had driven and written their wordline, and no read was made. Rerun with a largest step of 0.1 ns in place of 0.25 ns (the same deck by hand: the nominal deck of `signoff sim signoff/wattsi.toml write --corner sf --at vdd=0.75 --at temp=0 --samples 0`, with the kit's `_mismatch` model sections and `.option seed=13`, the seed that signoff gives sample 13; the 0.25 ns copy of it stopped at the same 266.49 ns), sample 13 ran to its end: 0 bit errors of 32 read, 2 drive pulses for 2 writes, write time 39.46 ns, 1.65 pJ. So all 20 samples write and read back right. No sample leaves a cell unwritten, so the retry on a weak cell is not shown here (DR-6) | KLU review run, 2026-12-20 and 21; sample 13 at 0.1 ns, 2026-12-21; the write bench now steps at most 0.1 ns |
| R3-2 | CI time: each run's CPU seconds and the total printed by `.ci/run`; the cost per operation in `doc/design-notes.md` | the whole CI, 36 minutes on 8 cores, 13,851 CPU-s of ngspice with the model bench's, with the march stopped after 15 seconds a run; the march in full (11 runs of 30 to 45 CPU-min) does not fit the hour: out of reach after three recorded attempts (`doc/design-notes.md`, "The march does not fit the sign-off"); every run of the other rows went to its end | CI, 2026-12-21 |
| R3-3 | the march writes and reads both patterns: the inverse preloaded, the checkerboard written to every word and read, then its inverse written and read (64 operations, `benches/program.tcl`, `tests/program_test.tcl`) | 0 bit errors and 512 bits read at all eleven of its runs, outside CI: tt 1.2 V (2,305 CPU-s), and tt, ss, ff, sf and fs at 0.75 V and at 1.32 V (1,831 to 2,194 s of analysis with KLU) | `signoff sim benches/review.toml march --corner C --at vdd=V --samples 0`, 2026-12-20 and 21 |
| R3-4 | every access ends its wordline on its own completion and the return precharge follows the wordline's fall (`doc/ctrl.md`; the exhaustive check) | the check passes (44 checks); the write bench gives 0 ps of wordline over an open precharge in every CI run that completed | `make tests`; CI |
| R3-5 | the sinusoidal-supply bench (`benches/sine.sp`) and the read-SNM bench (`benches/snm.sp`) | SNM: 166.0 mV, mean less three sigma of 50 samples at tt 1.08 V (stretch, met); sine: 0 bit errors, 64 bits read, accesses from 0.77 to 1.30 V (tt) | `signoff sim signoff/wattsi.toml snm --corner tt --at vdd=1.08 --samples 50`, 2026-12-20; CI, 2026-12-20 |

## Mismatch runs

Each sample's figures from the KLU review runs of DR-2 and R2-5, as
`benches/review_runs.tcl` tables them (`make review-mismatch`, `make
review-write-mismatch`; the full tables, with the figures this page leaves out, are printed
by those targets). Sample N is the same fixed seed at every corner. The margin is the least
over both reads and all 16 columns, with the column that gave it.

Read with D at the complement of every word, 0.75 V (ss and sf at 0 C, fs at 70 C):

| sample | ss margin (mV), column | ss access (ns) | sf margin (mV), column | sf access (ns) | fs margin (mV), column | fs access (ns) | bit errors (ss, sf, fs) |
|---|---|---|---|---|---|---|---|
| nominal | 194.72, 15 | 15.191 | 283.3, 7 | 9.5912 | 249.88, 11 | 7.6839 | 0, 0, 0 |
| 1 | 181.01, 14 | 15.469 | 268.09, 14 | 9.7771 | 238.48, 15 | 7.7852 | 0, 0, 0 |
| 2 | 180.95, 4 | 15.511 | 269.6, 15 | 9.7414 | 239.75, 4 | 7.7773 | 0, 0, 0 |
| 3 | 185.33, 12 | 16.177 | 269.67, 12 | 10.196 | 246.98, 9 | 7.7273 | 0, 0, 0 |
| 4 | 181.5, 8 | 16.101 | 266.23, 7 | 10.09 | 238.49, 6 | 7.9492 | 0, 0, 0 |
| 5 | 181.87, 0 | 15.489 | 272.41, 12 | 9.7259 | 240.51, 12 | 7.7612 | 0, 0, 0 |
| 6 | 178.3, 7 | 15.517 | 271.03, 13 | 9.8091 | 242.97, 6 | 7.7425 | 0, 0, 0 |
| 7 | 182.9, 12 | 15.97 | 265.88, 12 | 10.064 | 235.58, 12 | 7.863 | 0, 0, 0 |
| 8 | 183.68, 5 | 15.486 | 271.88, 14 | 9.7768 | 247.35, 14 | 7.7359 | 0, 0, 0 |
| 9 | 175.88, 7 | 15.389 | 263.74, 7 | 9.7064 | 242.23, 10 | 7.6987 | 0, 0, 0 |
| 10 | 182.72, 1 | 15.501 | 271.49, 8 | 9.7125 | 239.61, 8 | 7.7116 | 0, 0, 0 |
| 11 | 179.11, 2 | 15.716 | 269.74, 5 | 9.8776 | 238.72, 1 | 7.7813 | 0, 0, 0 |
| 12 | 178.46, 6 | 15.49 | 267.13, 6 | 9.813 | 241.66, 2 | 7.7976 | 0, 0, 0 |
| 13 | 175.61, 5 | 16.254 | 272.42, 9 | 10.142 | 231.08, 5 | 7.9089 | 0, 0, 0 |
| 14 | 183.35, 3 | 15.749 | 266.49, 3 | 9.9058 | 243.33, 12 | 7.8426 | 0, 0, 0 |
| 15 | 186.27, 3 | 15.482 | 268, 3 | 9.7893 | 241.25, 10 | 7.7644 | 0, 0, 0 |
| 16 | 178.83, 1 | 16.015 | 266.31, 1 | 10.091 | 239.73, 13 | 7.8749 | 0, 0, 0 |
| 17 | 183.06, 13 | 15.542 | 271.89, 14 | 9.731 | 238.3, 14 | 7.8281 | 0, 0, 0 |
| 18 | 177.78, 6 | 15.338 | 272.25, 3 | 9.6526 | 233.67, 6 | 7.7425 | 0, 0, 0 |
| 19 | 182.41, 10 | 15.926 | 268.43, 10 | 10.088 | 244.71, 1 | 7.9011 | 0, 0, 0 |
| 20 | 176.08, 13 | 15.575 | 267.88, 13 | 9.821 | 233.92, 13 | 7.772 | 0, 0, 0 |

Write, sf 0.75 V 0 C (sample 13 stopped at the 0.25 ns bound and ran through at 0.1 ns; see R2-5 above):

| sample | bit errors (of 32 read) | write time (ns) | drive pulses (2 writes) | wordline/precharge overlap (ps) | energy, flipping write (pJ) |
|---|---|---|---|---|---|
| nominal | 0 | 38.661 | 2 | 0 | 1.6599 |
| 1 | 0 | 38.708 | 2 | 0 | 1.6626 |
| 2 | 0 | 38.944 | 2 | 0 | 1.6466 |
| 3 | 0 | 39.449 | 2 | 0 | 1.6577 |
| 4 | 0 | 40.01 | 2 | 0 | 1.6545 |
| 5 | 0 | 39.209 | 2 | 0 | 1.6659 |
| 6 | 0 | 38.904 | 2 | 0 | 1.6611 |
| 7 | 0 | 39.748 | 2 | 0 | 1.6557 |
| 8 | 0 | 39.142 | 2 | 0 | 1.662 |
| 9 | 0 | 39.06 | 2 | 0 | 1.6554 |
| 10 | 0 | 39.517 | 2 | 0 | 1.6549 |
| 11 | 0 | 38.657 | 2 | 0 | 1.6599 |
| 12 | 0 | 40.318 | 2 | 0 | 1.6591 |
| 13 | none: stopped with a timestep too small at 266.49 ns, in the second write | 40.24, the first write (the second unanswered at the stop) | 2 | 0 | none |
| 13, largest step 0.1 ns | 0 | 39.458 | 2 | 0 | 1.6508 |
| 14 | 0 | 39.608 | 2 | 0 | 1.6514 |
| 15 | 0 | 39.969 | 2 | 0 | 1.6571 |
| 16 | 0 | 39.082 | 2 | 0 | 1.6536 |
| 17 | 0 | 40.045 | 2 | 0 | 1.6625 |
| 18 | 0 | 38.859 | 2 | 0 | 1.6511 |
| 19 | 0 | 39.856 | 2 | 0 | 1.6542 |
| 20 | 0 | 38.294 | 2 | 0 | 1.6557 |

## Crossed corners

The locked corners hold each process corner at one end of the supply and temperature
ranges. `make crossed` (`benches/review.mk`) runs each block's shortest deck once more at
every crossing that the specification's ranges allow, and at the five locked corners for
reference, two runs at a time; `benches/crossed_table.tcl` then judges every figure against
its criterion and fails on any miss or any run without its figures. The crossings are not
sign-off corners and stay out of `signoff/`. All figures are from the schematic.

| corner | MOS | resistors, capacitors | VDD (V) | T (C) |
|---|---|---|---|---|
| ss-70c | ss | wcs | 0.75 | 70 |
| ss-1v32 | ss | wcs | 1.32 | 0 |
| ff-0c | ff | bcs | 1.32 | 0 |
| ff-0v75 | ff | bcs | 0.75 | 70 |
| sf-70c | sf | typical | 0.75 | 70 |
| fs-0c | fs | typical | 0.75 | 0 |
| ff-rcwcs | ff | wcs | 1.32 | 70 |
| ss-rcbcs | ss | bcs | 0.75 | 0 |

| block | deck | criterion and its source |
|---|---|---|
| bitcell, write | `benches/blocks/write_trip.sp` | at least 100 mV of wordline to spare for a 1 ns pulse through the real driver (DR-5) |
| bitcell, read | `benches/snm.sp` and `benches/snm.tcl` | read SNM of at least 100 mV, the stretch row's figure, here without mismatch |
| trip points | `benches/blocks/trips.sp`, `benches/blocks/pdone_trip.sp` | PDONE trip above the latch trip, read-detector trip below it (DR-3) |
| decoder and wordline | `benches/blocks/decoder_tt.sp` | no decode error; every wordline under 0.1 V while ISO clamps it, the decode check's bound on unselected rows |
| wordline sense | `benches/blocks/wlsense.sp` | WLUP trip above WLDN trip, so that the pair never reads a wordline as up and down at once |
| header | `benches/blocks/header_tt.sp` | weak-step inrush at most 1 mA, strong-step drop at most 5 % at the 470 ohm peak load, leakage at most 0.3 uA (the header's share of the 1 uA power-down limit) |
| isolation gates | `benches/blocks/iso.sp` | outputs under 0.1 VDD from ISO+ through a power-down and a wake with every input at 1, leakage at most 0.1 uA (the plan's share), outputs right after ISO- |
| write driver and cell | `benches/blocks/wdriver.sp` | each column's detector (GOOD) up before the wordline and held above half the supply through a full wordline pulse, both cells written |
| controller | `benches/blocks/ctrl_tt.sp` | two reads, a write and a write whose first attempt fails complete with the right bits, one retry, and no precharge while the wordline is up; the array and the wordline sense are behavioural in this deck |

Rows with no criterion are printed for the review and judge nothing. Result of
`make crossed`, 2026-12-20 (11 minutes on two cores): 260 checks passed, 0 failed.

| block | figure | criterion | tt | ss | ff | sf | fs | ss-70c | ss-1v32 | ff-0c | ff-0v75 | sf-70c | fs-0c | ff-rcwcs | ss-rcbcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bitcell | write margin, 1 ns pulse (mV), DR-5 | >= 100 | 500.6 | 110.7 | 655.9 | 124.8 | 244.3 | 151.2 | 525.9 | 612.6 | 249.6 | 163.5 | 203.9 | 659 | 112.5 |
| bitcell | read SNM without mismatch (mV) | >= 100 | 205.3 | 171.2 | 143 | 185 | 129.1 | 161.1 | 257.7 | 183.8 | 134.1 | 169.3 | 147.3 | 143 | 171.2 |
| trips | PDONE trip less latch trip (mV), DR-3 | > 0 | 90.02 | 35.86 | 149.6 | 35.95 | 47.17 | 44.05 | 81.74 | 127.4 | 55.4 | 47.13 | 35.71 | 149.6 | 35.86 |
| trips | latch trip less read-detector trip (mV), DR-3 | > 0 | 229.8 | 116.4 | 313.2 | 121.1 | 138.4 | 139.8 | 222.1 | 276.5 | 155.8 | 151.7 | 107.5 | 313.2 | 116.4 |
| trips | PDONE trip (fraction of VDD) | - | 0.6131 | 0.5887 | 0.6605 | 0.6378 | 0.557 | 0.6073 | 0.5947 | 0.6363 | 0.6238 | 0.6633 | 0.5309 | 0.6605 | 0.5887 |
| decoder | decode errors | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decoder | highest wordline while isolated (mV) | <= 100 | 0.7534 | 1.855 | 0.6451 | 1.724 | 0.8229 | 1.626 | 0.7761 | 0.675 | 0.8465 | 1.254 | 0.8095 | 0.6462 | 1.861 |
| decoder | WLEN to far-end wordline (ns) | - | 0.2448 | 1.743 | 0.1728 | 1.143 | 0.8662 | 1.402 | 0.2412 | 0.1662 | 0.5949 | 0.9397 | 1.022 | 0.18 | 1.66 |
| wlsense | WLUP trip less WLDN trip (fraction of VDD) | > 0 | 0.11 | 0.09733 | 0.1533 | 0.07067 | 0.1053 | 0.1107 | 0.09924 | 0.125 | 0.096 | 0.09201 | 0.08533 | 0.1533 | 0.09733 |
| wlsense | far-end wordline up to WLUP (ps) | - | 266.8 | 1750 | 186.8 | 1114 | 922.9 | 1442 | 269.1 | 177.3 | 614.2 | 950.8 | 1075 | 192.1 | 1705 |
| wlsense | far-end wordline down to WLDN (ps) | - | 370.7 | 2875 | 252.8 | 1429 | 1537 | 2358 | 376.7 | 238.9 | 840.5 | 1240 | 1777 | 265.2 | 2755 |
| header | weak-step inrush (mA) | <= 1 | 0.4891 | 0.08023 | 0.6717 | 0.1222 | 0.09538 | 0.08287 | 0.5928 | 0.7411 | 0.1412 | 0.1235 | 0.09309 | 0.6738 | 0.07981 |
| header | strong-step drop at the peak load (%) | <= 5 | 1.861 | 3.15 | 1.718 | 2.645 | 3.976 | 3.504 | 1.612 | 1.574 | 3.214 | 2.909 | 3.852 | 1.444 | 3.306 |
| header | leakage with VDDP at 0 V (nA) | <= 300 | 3.748 | 0.09329 | 143 | 1.765 | 12.17 | 5.177 | 0.2587 | 6.42 | 121.2 | 56.24 | 0.2706 | 143 | 0.09329 |
| header | VDDP at the end of the weak step (V) | - | 1.194 | 0.5565 | 1.315 | 0.6762 | 0.5694 | 0.5459 | 1.317 | 1.318 | 0.6794 | 0.6641 | 0.5817 | 1.314 | 0.579 |
| iso | highest output while isolated (fraction of VDD) | <= 0.1 | 4.297e-07 | 4.066e-06 | 1.908e-06 | 2.484e-06 | 2.199e-06 | 3.132e-06 | 3.923e-07 | 4.715e-07 | 5.71e-06 | 4.475e-06 | 2.179e-06 | 1.814e-06 | 4.081e-06 |
| iso | leakage while isolated (nA) | <= 100 | 7.039 | 3.776 | 34.06 | 5.64 | 7.078 | 5.578 | 5.394 | 9.348 | 24.49 | 13.51 | 4.425 | 34.06 | 3.776 |
| iso | outputs wrong after ISO falls | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| iso | ISO to output low (ps) | - | 386.6 | 2621 | 276.5 | 1759 | 1211 | 2105 | 402.7 | 267.2 | 861.8 | 1446 | 1420 | 294.3 | 2418 |
| wdriver | detector up before the wordline | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wdriver | least GOOD through the pulse (fraction of VDD) | >= 0.5 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wdriver | cells written (of 2) | == 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| wdriver | WE to GOOD (ps) | - | 504.5 | 3490 | 360.2 | 2166 | 1805 | 2870 | 497.5 | 341.2 | 1185 | 1837 | 2081 | 369.7 | 3403 |
| wdriver | highest driven bitline in the pulse (fraction of VDD) | - | 0.05047 | 0.03434 | 0.06154 | 0.0412 | 0.04317 | 0.03793 | 0.04553 | 0.05945 | 0.05215 | 0.04502 | 0.03995 | 0.05882 | 0.03506 |
| ctrl | bits read right (of 2) | == 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ctrl | bits written right (of 2) | == 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ctrl | retries of the failing write | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ctrl | precharge on with the wordline up | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ctrl | read, RR to RA (ns) | - | 2.301 | 9.234 | 2.014 | 5.936 | 5.21 | 7.588 | 2.448 | 1.958 | 3.567 | 5.09 | 6.021 | 2.219 | 8.84 |
| ctrl | write, WR to WA (ns) | - | 6.772 | 37.84 | 5.304 | 23.47 | 20.28 | 30.43 | 6.899 | 5.099 | 13.45 | 19.78 | 24.27 | 5.624 | 36.7 |

The first run of `make crossed` failed the header's strong-step drop at every 0.75 V corner,
locked ones included: 9.8 % (ss), 7.0 % (sf), 10.8 % (fs), 10.1 % (ss-70c), 7.8 % (ff-0v75),
7.4 % (sf-70c), 11.3 % (fs-0c) and 10.5 % (ss-rcbcs). The strong PMOS is now 320/0.2 um
against 96/0.15 um (`doc/design-notes.md`, power header); its leakage at ff 1.32 V 70 C rose
from 101 to 143 nA. The same run lost the controller deck's figures at ss, sf, fs and ss-70c, all
at 0.75 V: the client kept its typical-corner schedule and changed D while the first write
was still in its read-back, which then retried and ran past the next request. The deck now
spaces its client five times wider below 1 V and fails when a handshake outlasts its slot.
The isolation deck first judged its outputs from 2.5 ns after ISO rose, before they had
fallen at ss 0.75 V (2.6 ns), and now judges them from 10 ns.

### Whole-macro benches at the crossings

`make crossed-macro` (`benches/review.mk`) runs four whole-macro benches of
`signoff/wattsi.toml`, with the same decks, posts and programs, on the schematic periphery
with the extracted core, at each crossing and at the five locked corners: the wake (three
power-down cycles, then all 16 words read), the write (two writes that flip all 16 bits,
each read back), the pd (a microsecond of power-down) and the read (word 0, 0x5555, then
word 15, 0xAAAA, with D at the complement of each). Each run is one `signoff sim
benches/crossed.toml BENCH --corner C --at vdd=V --at temp=T --samples 0 -j 1` at the
corner's own supply and temperature, the longest benches first. `benches/crossed.toml` names
the crossings as corners of its own and stays out of `signoff/`.
`benches/crossed_table.tcl -lines` reads each run, also one that stopped, and `-macro`
judges every run on the rows that the specification gives its bench: the read's errors and
margin at RA+ (150 mV), the write's errors and bits read back, the wake time (400 ns) with
the errors and bits read after three power-downs, and the power-down current (1 uA). The
row "how the run ended" gives "end" for a run that ngspice took to its end, else the time
at which it stopped, with its message below the table. Read access, write time and write
energy are given at 1.08 V or at the typical corner, so at each corner's own supply they are
printed and judge nothing. signoff's own verdicts in each run's `sim.log` hold those rows to
their limits at the run's supply as well (write energy at 1.32 V, read access at 0.75 V),
and are not used here.

Result, 2026-12-21 (schematic periphery, extracted core; the crossings' wake, write and pd
from 04:12 to 05:11 and their read to 05:21, then the locked corners to 06:03, two runs at
a time beside other work; the read and write decks then stepped at most 0.25 ns, as before
their bound became 0.1 ns the same day): every one of the 52 runs ran to its end, and none
stopped.
`benches/crossed_table.tcl -macro` gives 195 checks passed, 0 failed, 0 runs missing.

- Wake: 311.0 to 312.0 ns at every corner against 400 ns, with 0 bit errors of 256 bits
  read after three power-down cycles. The wake time is set by the sequencer's 16 MHz edges
  and moves by 1 ns over process, supply and temperature. The supply current
  peaks at 0.054 to 0.70 mA at the strong step (DR-8).
- Write: 0 bit errors of 32 bits read back, one drive pulse a write (no retry) and no
  wordline up with the precharge on (DR-4), at every corner. The slowest write is
  64.84 ns at ss 0.75 V 0 C, then 63.65 ns at ss-rcbcs and 51.81 ns at ss-70c; at 1.32 V a
  write takes 5.67 to 8.35 ns. A write that flips 16 bits draws 1.62 to 1.72 pJ at 0.75 V,
  5.23 to 5.74 pJ at 1.32 V and 4.38 pJ at tt 1.2 V, the only point at which the
  specification gives it.
- Power-down: 0.474 uA at ff-rcwcs and at the locked ff corner (1.32 V, 70 C), the highest,
  then 0.335 uA at ff 0.75 V 70 C; under 0.1 uA everywhere else, down to 0.00092 uA at ss
  and at ss-rcbcs (0.75 V, 0 C). signoff first left the figure at ss-rcbcs unmeasured,
  taking it for one without its prefix (`doc/design-notes.md`, Benches); its rerun with
  the figure listed as printed gave the same value, and the table holds the rerun.
- Read: the figures of the first crossed read (2026-12-20 and 21) again, to the digits
  printed: least margin 191.0 mV (fs 0.75 V 0 C, column 12), then 192.7 mV at ss-rcbcs
  (column 7) and 194.7 mV at ss (column 15); the slowest read 15.19 ns at ss 0.75 V 0 C.

| block | figure | criterion | tt | ss | ff | sf | fs | ss-70c | ss-1v32 | ff-0c | ff-0v75 | sf-70c | fs-0c | ff-rcwcs | ss-rcbcs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| read | how the run ended | - | end | end | end | end | end | end | end | end | end | end | end | end | end |
| read | run completed | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| read | bit errors | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read | unanswered reads | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read | columns that never tripped | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| read | margin at RA+ (mV) | >= 150 | 505.7 | 194.7 | 609.4 | 283.3 | 249.9 | 232.2 | 544 | 591.9 | 314.3 | 320.7 | 191 | 602 | 192.7 |
| read | column of the least margin | - | 3 | 15 | 15 | 7 | 11 | 11 | 2 | 7 | 0 | 15 | 12 | 3 | 7 |
| read | access, RR to RA (ns) | - | 2.049 | 15.19 | 1.45 | 9.591 | 7.684 | 12.17 | 1.989 | 1.373 | 5.109 | 7.983 | 9.217 | 1.48 | 14.81 |
| read | column 15's lower bitline at PDONE+ (V), DR-3 | - | 1.179 | 0.7475 | 1.29 | 0.7476 | 0.7427 | 0.7469 | 1.3 | 1.292 | 0.7422 | 0.7473 | 0.7446 | 1.291 | 0.7476 |
| read | analysis time (s) | - | 157.4 | 187.8 | 110.1 | 101.8 | 143.2 | 119 | 95.23 | 95.87 | 86.94 | 86.02 | 96.64 | 94.9 | 135.5 |
| write | how the run ended | - | end | end | end | end | end | end | end | end | end | end | end | end | end |
| write | run completed | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| write | bit errors | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| write | bits read (2 read-backs of 16) | == 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| write | unanswered writes | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| write | write, WR to WA (ns) | - | 8.526 | 64.84 | 5.921 | 38.66 | 33.54 | 51.81 | 8.353 | 5.67 | 21.18 | 32.38 | 40.1 | 6.026 | 63.65 |
| write | drive pulses less writes (retries) | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| write | wordline up with precharge on (ps), DR-4 | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| write | energy of a write flipping 16 bits (pJ) | - | 4.383 | 1.653 | 5.643 | 1.66 | 1.691 | 1.659 | 5.231 | 5.49 | 1.722 | 1.675 | 1.682 | 5.742 | 1.622 |
| write | analysis time (s) | - | 162.4 | 223.5 | 154.7 | 163.5 | 170.8 | 206.5 | 168.8 | 159.2 | 145.8 | 153.7 | 167.6 | 152.1 | 212.9 |
| wake | how the run ended | - | end | end | end | end | end | end | end | end | end | end | end | end | end |
| wake | run completed | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wake | wake, PD- to Ready, worst of three (ns) | <= 400 | 311.5 | 311.5 | 311.6 | 311.5 | 312 | 311.7 | 311.5 | 311.6 | 311.9 | 311.9 | 311.5 | 311 | 311.5 |
| wake | bit errors after three power-downs | == 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| wake | bits read (16 words of 16) | >= 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 | 256 |
| wake | peak supply current at the strong step (mA) | - | 0.4409 | 0.0541 | 0.651 | 0.07525 | 0.09327 | 0.05965 | 0.4755 | 0.6963 | 0.1242 | 0.08537 | 0.08842 | 0.6615 | 0.05376 |
| wake | VDDP at the end of the weak step (V) | - | 1.2 | 0.75 | 1.318 | 0.75 | 0.7498 | 0.75 | 1.32 | 1.319 | 0.7492 | 0.7498 | 0.7499 | 1.318 | 0.75 |
| wake | analysis time (s) | - | 695.7 | 862.3 | 570.7 | 636.5 | 641.9 | 661.5 | 604.7 | 566.6 | 519.9 | 528.4 | 554.7 | 476.8 | 631.2 |
| pd | how the run ended | - | end | end | end | end | end | end | end | end | end | end | end | end | end |
| pd | run completed | == 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pd | power-down current (uA) | <= 1 | 0.017 | 0.0009243 | 0.4742 | 0.004604 | 0.07309 | 0.008672 | 0.003962 | 0.05614 | 0.3347 | 0.09056 | 0.00375 | 0.4743 | 0.0009235 |
| pd | analysis time (s) | - | 35.72 | 34.48 | 42.72 | 36.54 | 38.19 | 26.21 | 30.38 | 33.63 | 22.99 | 23.85 | 25.35 | 31 | 29.48 |
