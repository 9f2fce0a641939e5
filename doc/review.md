# Review table

Each case of the design review (`doc/design_review.rst`), the test or run that covers it,
its latest result and the run that made it. Figures are from the schematic (no block is
drawn yet). "CI" means the sign-off run, `signoff run signoff/wattsi.toml`; "tt run" means
`signoff sim signoff/wattsi.toml BENCH --corner tt --samples 0 --at vdd=1.2`; "make review"
means `make review` (`benches/review.mk`), which runs the block decks of DR-3 and DR-5 at
the locked corners; "make crossed" means `make crossed`, below. Cases whose test is not built yet stand on `signoff/pending` under a
`review-` key.

| case | test or run | latest result | run |
|---|---|---|---|
| DR-1 | `benches/write.sp`: 0x7FFF over 0x0000, 0x8000 over 0xFFFF and the reverse, read back; reports the wordline/WE overlap at column 0 | all six writes acknowledged with one drive pulse each; the four words read back with 0 bit errors of 64, at tt 1.2 V and in the runs at 1.08 V that completed (tt, ss and ff, 0 and 70 C); wordline/WE overlap at column 0 8193 ps at tt 1.2 V (by design: the drive stays on through the wordline pulse) | CI, 2026-12-20 |
| DR-1 at sf 0.75 V | the same deck at sf, 0.75 V | not run yet | pending `review-dr1-sf` |
| DR-2 | read detector in every column and a C-element tree (`cells/outlatch.sp`, `cells/ctree.sp`); `read_margin_mismatch` (20 fixed-seed samples at tt) in CI; the read deck at ss, sf and fs 0.75 V with 20 samples | 20 samples at tt 1.2 V: worst margin 492 mV, no bit errors; the 0.75 V samples are not run yet | CI, 2026-12-20; pending `review-dr2-mismatch` |
| DR-3 | `benches/blocks/trips.sp` and `benches/blocks/pdone_trip.sp` at all five corners | latch trip above detector trip by 116 mV (ss) to 313 mV (ff); PDONE trip 0.557 (fs) to 0.661 (ff) of VDD, above the latch trip at every corner | make review, 2026-12-20 |
| DR-3 at the crossings | the same two decks at the eight crossings (below) | latch trip above detector trip by 107.5 mV (fs 0.75 V 0 C) to 313.2 mV; PDONE trip above the latch trip by 35.7 mV (fs 0.75 V 0 C) to 149.6 mV | make crossed, 2026-12-20 |
| DR-3, bitline at PDONE+ and RE+ | column 15's bitline logged by the read deck at PDONE+ and RE+ | not built: the read deck does not save PDONE or RE yet | pending `review-dr3-bitline` |
| DR-4 | `benches/write.sp` reports `wl_precharge_overlap_ps`, any wordline above 0.3 VDD while column 15's precharge gate is below 0.7 VDD | 0 ps in every write run that completed (tt 1.2 V; tt, ss and ff at 1.08 V, 0 and 70 C) | CI, 2026-12-20 |
| DR-5 | `benches/blocks/write_trip.sp`: least level of a 1 ns wordline pulse that writes the cell through the real driver | wordline to spare: 500.6 mV (tt), 124.8 mV (sf 0.75 V 0 C), 110.7 mV (ss 0.75 V 0 C) | make review, 2026-12-20 |
| DR-5 at the crossings | the same deck at the eight crossings (below) | wordline to spare: 112.5 mV at ss 0.75 V 0 C with best-case resistors and capacitors, the least of the crossings (110.7 mV at the locked ss corner); 151.2 mV at ss 0.75 V 70 C, 163.5 mV at sf 0.75 V 70 C | make crossed, 2026-12-20 |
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
