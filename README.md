# wattsi

wattsi is a 256-bit (16 words of 16 bits) speed-independent SRAM hard macro on IHP SG13G2,
built from sg13_lv devices for an always-on domain whose supply wanders between 0.75 and
1.32 V over 0 to 70 C. No delay line sets any of its timing. Every internal event follows a
sensed state: column 15's bitlines for precharge completion, every column's bitlines for read
completion and for the write read-back, and the far end of the wordlines for the wordline
pulse. A four-phase handshake (RR/RA for reads, WR/WA for writes) therefore completes as fast
as the array allows at whatever supply it has. A SystemVerilog power sequencer gates the
periphery behind a PMOS header while the array keeps its data.

The technique follows "Self-Timed SRAM for Energy Harvesting Systems" (A. Baz, D. Shang,
F. Xia, A. Yakovlev, Newcastle University), whose controller drives and then reads back, in
precharge, write, read order. wattsi reads back every column against its data bit and
retries a write whose read-back is wrong.

## Block diagram

```
 VDD (always on) --+-- array cells, wordline clamps, isolation gates, header drivers, sequencer
                   +-- header (weak + strong PMOS) --> VDDP (gated periphery) + decap
 PD, CLK --> seq (rtl/seq.sv through d_cosim) --> HW_EN HS_EN ISO INIT READY
                  +---------+----------------------------------------------+
 A[3:0] --------> | decoder | precharge row (PREN from the left)  [PDONE: column 15]
 RR WR --> ctrl ->| + WL    | 16 x 16 array of 6T cells           [WLUP, WLDN: far end]
 RA WA <-- ctrl <-| drivers | write drivers (WE from the left)             |
 D[15:0] -------> | + WL    | output latches + per-column detectors --> ctree
 Q[15:0] <-- iso  | clamps  |   (RD, GOOD, BAD)   ALLB, QUIET, WOK, WBADB --> ctrl
                  +---------+----------------------------------------------+
```

The core (array, precharge row with column 15's detector, far-end wordline sense) is drawn
by `layout/core.tcl` (`doc/layout.md`); every whole-macro figure below simulates its
capacitance extraction. The rest of the periphery is schematic, with estimated wire loads.
Every access ends its wordline on its own completion, and the return precharge follows the
wordline's fall at the far end (`doc/ctrl.md`).

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 0.75 to 1.32 V; the array is always on it |
| A[3:0] | in | word address, stable from before RR+/WR+ until RA-/WA- |
| D[15:0] | in | write data, stable from before WR+ until WA- |
| RR, RA | in, out | four-phase read handshake; Q is valid from RA+ until the next RR+ or PD |
| WR, WA | in, out | four-phase write handshake |
| Q[15:0] | out | read data, held low in power-down |
| PD | in | power-down request, asynchronous to CLK; high for at least 40 CLK periods after VDD has reached 0.75 V |
| CLK | in | 16 MHz clock of the sequencer only |
| READY | out | powered, precharged and accepting requests |

RR and WR rise only while READY is high and PD low, and never both at once.

## Results

Every row of the locked limits (`signoff/wattsi.limits.toml`). Every whole-macro figure
simulates the drawn core's capacitance extraction with the rest of the periphery as
schematic ("extracted core"). "CI" is the sign-off run of `.ci/run` on a clean clone,
2026-12-21 (commit 4880402), which took 36 minutes on 8 cores (13,851 CPU-s of ngspice, the
model bench's runs included) and ended `SIGNOFF OPEN`, with no run of any row stopped. Rows not met, or not measured in CI, stand on `signoff/pending` with
their reasons.

| row | limit | figure | corners | view | run |
|---|---|---|---|---|---|
| function_typical, function_typical_reads | 0 bit errors, at least 512 bits | out of reach in CI's time: the 64-operation march (about 38 CPU-min a run) is stopped after 15 seconds there; outside it, 0 bit errors and 512 bits | tt 1.2 V | extracted core | `signoff sim benches/review.toml march --corner tt --at vdd=1.2 --samples 0`, 2026-12-20 |
| bit_errors, bits_read | 0 bits, at least 512 bits, at 0.75 and 1.32 V | out of reach in CI's time (as above); outside it, 0 bit errors and 512 bits at every corner at 0.75 and at 1.32 V | all five | extracted core | `signoff sim benches/review.toml march --corner C --at vdd=V --samples 0`, 2026-12-20 and 21 |
| read_access | at most 6 ns at 1.08 V, 0 and 70 C | 3.354 ns worst (ss, 0 C); 2.07 to 3.35 ns | all five | extracted core | CI |
| read_margin | at least 150 mV | 194.7 mV worst (ss 0.75 V); 249.9 fs, 283.3 sf, 505.7 tt, 609.4 ff | all five | extracted core | CI |
| read_margin_mismatch | at least 150 mV, 20 samples | 486.2 mV worst of 20 | tt 1.2 V | extracted core | CI |
| wake_time | at most 400 ns at 1.08 V | 311.9 ns worst; 310.6 to 311.9 ns | all five | extracted core | CI |
| wake_retention, wake_reads | 0 bits, at least 256 bits, at 1.08 V | 0 and 256 at all ten runs | all five | extracted core | CI |
| pd_current | at most 1 uA at 1.32 V, 70 C | 0.474 uA worst (ff); 0.015 to 0.122 uA elsewhere | all five | extracted core | CI |
| write_energy | at most 4 pJ at 1.2 V | 4.39 pJ (not met; four recorded attempts) | tt | extracted core | CI |
| sine_supply, sine_reads | 0 bits, at least 64 bits | 0 bit errors, 64 bits, accesses from 0.77 to 1.30 V | tt | extracted core | CI |
| model_agreement | at most 15 % | 4.37 % worst (ss); 2.98 ff, 3.66 sf, 3.88 fs, 3.97 tt | all five | model against extracted core | CI |
| logic_bench, logic_checks, logic_reset | 0 failures, at least 20 checks, 0 unknowns | 0 failures, 143 checks, 0 unknown bits | | model and RTL | CI |
| flow_route, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast, flow_derate | 0 violations, slack at least 0, derate at least 5 % | 0 violations; setup 0.913 / 1.479 ns, hold 0.400 / 0.108 ns (slow / fast); 5 % | slow, fast Liberty | routed sequencer | CI |
| write_time (stretch) | at most 10 ns at 1.08 V | 8.49 (ff) to 14.09 ns (ss 0 C), not met at eight of ten runs; 8.52 ns at tt 1.2 V | all five | extracted core | CI |
| read_snm (stretch) | mean - 3 sigma at least 100 mV at 1.08 V | 166.0 mV (50 samples) | tt | schematic bitcell | CI |

Faults planted in copies and caught in CI: the header's weak gate grounded (pd_current), and
the sequencer's Ready taken from the first synchroniser flop and its drain left unbounded
(logic_bench); the core's own configuration catches a missing precharge via. The second
circuit fault, one the model sees, is open (`signoff/pending`): the slip found, a predecoder
NMOS typed 13 um long, is caught only with the read bench at a 0.1 ns step bound, and with
it the CI passed the hour.

The drawn core on its own (`signoff/core.toml`): zero DRC errors, an LVS match, column 15's
discharge within its 3 ns at all five corners, and 4668.6 um2 (18.2 um2 a bit), SIGNOFF
PASS in CI.

## Building and checking

You need the tools that the sign-off runs: ngspice with its XSPICE code models, d_cosim and
KLU, Verilator, Icarus Verilog, Tcl 8.6, GNU make, a C++ compiler and gnuplot, with the IHP
SG13G2 kit under `$PDK_ROOT`, and **`signoff`**, the project's sign-off command. Only a `signoff run` whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on the
open list, `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds every view from source (the drawn core, the sequencer's co-simulation library and the bench programs: each bench's client, expected data and array preload) and runs the march at the typical corner, printing its figures |
| `make check` | the whole sign-off: `signoff run` on each configuration in `signoff/`, the open list, and the project's own tests, which end in `N passed, N failed` |
| `make tests` | the project's own tests alone |
| `make layout`, `make layout-plot` | the drawn core (`build/layout/core.gds`) and the picture in `doc/layout.png` |
| `make review` | the design-review block decks (trip points, write trip) at the locked corners, as a table |
| `make crossed` | every block's shortest bench at the crossed corners and the locked ones, as a table (`doc/review.md`) |
| `make crossed-macro` | the whole-macro read, write, wake and pd benches at the eight crossings and the five locked corners (`benches/crossed.toml`, outside `signoff/`), as one table; 52 runs, one at a time unless `MACRO_JOBS` says more |
| `make review-retry` | the write bench on a copy whose word-0 cell in column 15 is flipped back once after its first write (a deliberate test bug), beside the same bench on this tree, to show the write retry and its cost; tt 1.2 V, or ss 0.75 V 0 C with `RETRY_CORNER=ss` |
| `make march` | the whole march at every corner and supply its rows name, outside the sign-off (eleven runs of 30 to 45 CPU-min each) |
| `make review-dr1` | the DR-1 directed words at tt and sf 0.75 V (`benches/review.toml`); `make review-dr1-sf` runs one corner |
| `make review-write-mismatch` | the write bench with 20 mismatch samples at sf 0.75 V 0 C (R2-5) |
| `make review-mismatch` | the read with D at the complement of each word, 20 mismatch samples at ss, sf and fs 0.75 V; `make review-mismatch-ss` runs one corner |
| `make energy` | the write energy by block and phase at tt 1.2 V (`doc/design-notes.md`, Write energy) |
| `make model-curves` | the timed model's access and write time from 0.75 to 1.32 V at every corner (`doc/model.md`) |
| `make plots` | the datasheet's curves from their committed tables into `build/plots` (`gnuplot doc/plots.gp` redraws those in `doc/`); `make check` draws them too |
| `.ci/run` | what CI runs on every landing: installs what it uses, then `make check`, and prints each run's CPU time and the total |

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `wattsi.sp` holds the hierarchy |
| `layout/` | the Magic script that draws the core, and its make rules |
| `rtl/` | the power sequencer and its co-simulation wrapper |
| `model/` | the timed real-number model of the macro, its block benches and fit |
| `flow/` | the sequencer's OpenROAD flow script and constraints |
| `benches/` | whole-macro benches, the harness and `program.tcl`, which writes each bench's client, and `figures.tcl`, which turns their waveforms into figures; `benches/blocks/` holds block benches, `review.mk` runs the design-review and crossed-corner ones, and `review.toml` the whole-macro review runs |
| `signoff/` | the sign-off configurations (the macro's rows, the drawn core), the locked limits and the open list |
| `tests/` | the project's own tests and their inputs (`cases/`), and deliberate test bugs (`faults/`) |
| `doc/` | the datasheet and its curves (`gnuplot doc/plots.gp`), blocks and ports, the controller, the layout, the model, the design review and its status, design notes |
