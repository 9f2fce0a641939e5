# Timed model

`model/wattsi_model.sv` is a behavioural SystemVerilog model of the whole macro. It has the
ports of `cells/wattsi.sp` (Q[15:0], RA, WA, READY, A[3:0], D[15:0], RR, WR, PD, CLK), with
the supply as a real input `VDD` in volts and the corner as the parameter `CORNER` (tt, ss,
ff, sf or fs). It instantiates the power sequencer `rtl/seq.sv` itself, so that a client
runs against the same sequencer as the transistor benches. You compile it from the
project's root (it includes `model/wattsi_fit.svh`), or give the root with `-I`:

    iverilog -g2012 -I . -o client.vvp client.sv model/wattsi_model.sv rtl/seq.sv

The model holds the 16 words on the always-on supply, answers both four-phase handshakes
with the delays below, and follows the sequencer through power-down: the header's weak and
strong steps, INIT (controller reset, output latches low), ISO (Q, RA, WA and PDONE held
low) and Ready. The supply is sampled at the start of each step of an access, so you can
move `VDD` during a run. Each corner runs at its own temperature (tt 27 C, ss 0 C, ff 70 C,
sf 0 C, fs 70 C). Every timed figure on this page is from the model unless it says
otherwise.

## Handshakes

The model follows the controller's handshakes of `doc/ctrl.md`. Every access ends its
wordline on its own completion, and the return precharge follows the wordline's fall at
the far end, whether or not the client still holds its request.

| step | read | write |
|---|---|---|
| start | RR+ -> PRE- -> WLEN+, RE+ (`REQUEST`) | WR+ -> PRE- -> WE+ (`WSTART`) |
| array | wordline, bitlines, detectors and tree until PDONE-, ALLB- | drive until WOK+, ALLB- (`t_drive`, `DRIVE_TREE`); PQ- -> WLEN+ (`PULSE_ON`), wordline up at the far end (`WLUP`), RB+ -> WLEN- (`PULSE_OFF`), wordline down (`WLDN`), WE- -> PRE+ (`WPRE_ON`), precharge from ground, PQ+ -> PRE- -> WLEN+ (`READBACK`), read-back as in a read |
| acknowledge | PQ- -> RA+ (`ACK`) | PQ- -> WA+ (`WACK`) |
| return | RE- -> WLEN- (`CLOSE`), wordline down (`WLDN`), PRE+ (`PRE_ON`), precharge, PQ+ | WLEN- (`WCLOSE`), wordline down, PRE+ (`WPRE_END`), precharge, PQ+ |
| release | RR- and PQ+ -> RA- (`RELEASE`) | WR- and PQ+ -> WA- (`WRELEASE`) |

A write whose read-back is wrong closes its wordline, precharges and drives again. The steps
of that retry are timed as their counterparts in a right read-back (`WCLOSE`, `WLDN`,
`WPRE_END`, the precharge, and `READBACK` for PQ+ -> PRE- -> WE+).

## Equations

Each term is a law in the supply, fitted at each corner to the block benches below:

    delay:    t(VDD) = K VDD / (VDD - VT)^ALPHA              (ns)
    current:  I(VDD) = K (VDD - VT)^ALPHA                    (uA)
    line:     x(VDD) = A + B VDD                              (fF, or a fraction of VDD)

Read access, RR+ to RA+, is

    t_read = REQUEST + max(WORDLINE + C_BL (1 - VR) VDD / I_CELL + TREE, PDONE_READ) + ACK

that is, the request releasing the precharge and raising WLEN, the wordline reaching column
15's cells, the bitline falling from its precharged level to the read detector's trip, the
detectors and the completion tree until ALLB falls (PDONE has fallen before it), and the
controller's PQ and RA with the isolation gate. A write, WR+ to WA+, with a right read-back,
is

    t_write = WSTART + WEBUF + C_BL (1 - VR) VDD / I_DRIVE + DRIVE_TREE
              + PULSE_ON + WLUP + PULSE_OFF + WLDN + WPRE_ON + t_precharge(0)
              + READBACK + (the read's array term) + WACK

and a precharge from a bitline level v_low takes

    t_precharge(v_low) = PREBUF + C_BL (VPDONE VDD - v_low) / I_PRE

where v_low is the detector trip less what the cell has pulled since the bitline passed it,
up to the wordline's fall at the far end. The wake follows the sequencer's edges: the weak
header step charges the periphery and its decoupling (3 and 10 pF) with 0.50 mA at tt
1.2 V, scaled in supply as the precharge current, and Ready comes from the registered
sequencer, five CLK edges after PD falls, plus its output buffers (0.1 ns at tt 1.2 V,
scaled as `REQUEST`). These figures are typed in from `cells/header.sp` and `cells/seq.sp`,
not taken from the model's benches.

## Block benches

Three benches of the real cells give every term, each over 1.32, 1.08, 0.90 and 0.75 V at
the corner in hand (the supplies of the agreement and one more, so that each law of three
parameters keeps a residual), on the netlist that the sign-off simulates (the drawn core's
extraction, the other blocks' schematics). Their periphery runs on an ideal supply, not
through the power header. The array and controller benches step their supply from plateau to
plateau within one run, since their power-on costs as much as a plateau; `model/blocks.tcl`
writes their stimulus and `model/figures.tcl` takes their figures, each inside the phase of
its own plateau, and fails when an answer does not come there.

| bench | blocks | stimulus | terms |
|---|---|---|---|
| `model/benches/detector.sp` | outlatch | DC sweep of BL15 from ground up, every other bitline high | `VR`: BL15 where RD15 falls through VDD/2 |
| `model/benches/array.sp` | decoder, core, wdriver, outlatch, ctree | controller outputs from a stand-in of the controller's output stage (its own gcstage_high) with the controller's gates on them; loads of the controller's and the isolation gates' inputs; row 15 preloaded with 0x5555; per plateau: drive, a sink on BLB15, precharge from ground, read (D at the complement), wordline close, precharge from the read's level | `WORDLINE`, `I_CELL`, `C_BL`, `TREE`, `PDONE_READ`, `WLUP`, `WLDN`, `WEBUF`, `I_DRIVE`, `DRIVE_TREE`, `PREBUF`, `I_PRE`, `VPDONE` |
| `model/benches/ctrl.sp` | ctrl, iso | the sensed signals from stand-ins of the gates that drive them (the tree's NAND3 and NOR3, the inverters), the requests from 2 kohm pins; loads of the gates that the outputs drive; per plateau one read and one write, a step of the handshake at a time | `REQUEST`, `ACK`, `CLOSE`, `PRE_ON`, `RELEASE`, `WSTART`, `PULSE_ON`, `PULSE_OFF`, `WPRE_ON`, `READBACK`, `WACK`, `WCLOSE`, `WPRE_END`, `WRELEASE` |

Each delay is taken between crossings of half the supply, from the last of the inputs that
the step waits for; a bitline is taken where it passes the detector trip `VR` of the same
supply. The figures that the terms come from:

| figure | from | to |
|---|---|---|
| `row` | WLEN rising | BL15 falling through `VR` (read) |
| `icell` | | `C_BL` times the slope of BL15 from 0.8 VDD to `VR` (read) |
| `cbl` | | 30 uA per volt of supply into BLB15, with the precharge and the wordlines off, over 0.9 VDD to `VR` |
| `tree` | BL15 at `VR` | ALLB falling (read) |
| `pdone_read` | WLEN rising | PDONE falling (read) |
| `wlup` | WLEN rising | the later of WLUP rising and WLDN falling |
| `wldn` | WLEN falling | the later of WLDN rising and WLUP falling |
| `drive` | WE rising | BL15 through `VR` (drive of 0x5555) |
| `idrive` | | `C_BL` times the slope of BL15 from 0.8 VDD to `VR` (drive) |
| `drive_done` | WE rising | the last of PDONE, QUIET and ALLB falling and WOK rising |
| `pre0` | PREN falling | the last of PDONE, ALLB and QUIET rising (from ground) |
| `ipre` | | `C_BL` times the slope of BL15 from 0.2 to 0.5 VDD (from ground) |
| `vpdone` | | BL15 when PDONE rises (from ground) |

and the terms that come from two of them: `WORDLINE = row - C_BL (VDD - VR) / I_CELL`,
`WEBUF = drive - C_BL (VDD - VR) / I_DRIVE`, `DRIVE_TREE = drive_done - drive` and
`PREBUF = pre0 - C_BL VPDONE / I_PRE`. The cell current is the one that the bitline sees in
the read, with the wordline of the decoder and the loads of the output latch and the write
driver on it.

`model/fit.tcl` fits each term: `VT` on a 1 mV grid from 0 to 50 mV below the lowest supply,
`K` and `ALPHA` by least squares in the logarithms; a line by least squares. The fit file
lists each term's largest distance from a figure.

## Agreement with the transistors

The model bench (`[[bench]] model` in `signoff/wattsi.toml`, and the same entry in
`benches/review.toml` for `make model-parameters`; `model/bench.tcl`) runs at each corner:
the block benches and their fit, the model in Icarus with that fit at 0.75, 1.08 and 1.32 V
(`model/agreement.sv`, two reads at each supply), and the read bench's deck
(`benches/read.sp` with its harness and client) on the whole macro at the same supplies,
with the first of the read bench's two reads alone: word 0 (0x5555) with D at its
complement, so that column 15 reads on BL15 as in the array bench. It prints each supply's read
access from the transistors and the model and their difference, the fit's largest distance
from a figure, and `read_error_pct`, the largest |model - transistors| / transistors, which
`model_agreement` holds to 15 %. A simulation that fails, a whole-macro run that stops or
leaves a read unanswered, ends the bench with exit status 1, the reason on its error output
and no figure. Each run's cost (time points, Newton iterations and CPU seconds from ngspice's
`rusage`) is written to the bench's log as a `cost:` line.

The model bench in the sign-off's configuration on the drawn core's extraction
(`signoff sim signoff/wattsi.toml model --corner C --samples 0`, 2026-12-20, two corners at
a time on a busy machine), read access from the transistors against the model:

| corner | 0.75 V | 1.08 V | 1.32 V | read_error_pct | fit's largest distance |
|---|---|---|---|---|---|
| tt, 27 C | 8.585 / 8.300 ns (-3.3 %) | 2.607 / 2.533 ns (-2.8 %) | 1.687 / 1.620 ns (-4.0 %) | 3.97 % | 4.06 % |
| ss, 0 C | 15.191 / 14.712 ns (-3.2 %) | 3.354 / 3.223 ns (-3.9 %) | 1.989 / 1.902 ns (-4.4 %) | 4.37 % | 4.71 % |
| ff, 70 C | 5.109 / 4.992 ns (-2.3 %) | 2.080 / 2.034 ns (-2.2 %) | 1.450 / 1.407 ns (-3.0 %) | 2.98 % | 1.89 % |
| sf, 0 C | 9.591 / 9.240 ns (-3.7 %) | 2.625 / 2.531 ns (-3.6 %) | 1.633 / 1.583 ns (-3.0 %) | 3.66 % | 2.42 % |
| fs, 70 C | 7.684 / 7.459 ns (-2.9 %) | 2.665 / 2.584 ns (-3.1 %) | 1.766 / 1.697 ns (-3.9 %) | 3.88 % | 2.13 % |

Every read ran to its end, and the model is 2.2 to 4.4 % fast everywhere. Part of that is the
header's drop, which the benches leave out, and part the edges of the stand-ins: taken
apart at tt 1.08 V, the array bench's wordline-to-trip time is 0.72 ns against the macro's
0.76 ns.

A corner costs 431 (tt), 523 (ss), 433 (ff), 477 (sf) and 448 (fs) CPU-s with the machine's
cores busy, 38.5 CPU-min for the five. At tt that is 10 CPU-s for the detector bench, 129
for the array bench (1,154 time points, 5,492 Newton iterations), 13 for the controller
bench (1,823 points, 7,948 iterations of a much smaller circuit) and 91 to 96 for each
whole-macro read (1,115 to 1,221 points, 3,501 to 3,804 iterations). About three quarters of
a whole-macro read is its wake from power-on to Ready, five CLK edges at 16 MHz in steps of
at most 0.25 ns.

## Default fit and curves

`model/wattsi_fit.svh` holds the fit of every corner; `make model-parameters` runs the model
bench at each corner through signoff and writes it again. The fit in it now is that of the
runs in the table above. A bench or a client that passes
`+wattsi_fit=FILE` gets that fit instead. `make model-curves` writes read access and write
time at every corner from 0.75 to 1.32 V, every 0.05 V and at 1.08 V, to
`doc/model-curves.txt`.

From `doc/model-curves.txt` (the model, default fit), in ns:

| VDD | read tt | read ss | read ff | read sf | read fs | write tt | write ss | write ff | write sf | write fs |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.75 V | 8.30 | 14.71 | 4.99 | 9.24 | 7.46 | 35.5 | 65.3 | 21.1 | 38.6 | 33.3 |
| 0.90 V | 4.21 | 6.02 | 3.03 | 4.36 | 4.11 | 18.1 | 26.5 | 12.8 | 18.4 | 18.0 |
| 1.08 V | 2.53 | 3.22 | 2.03 | 2.53 | 2.58 | 10.9 | 14.1 | 8.57 | 10.7 | 11.2 |
| 1.20 V | 1.98 | 2.41 | 1.66 | 1.95 | 2.05 | 8.55 | 10.5 | 7.01 | 8.31 | 8.90 |
| 1.32 V | 1.62 | 1.90 | 1.41 | 1.58 | 1.70 | 6.99 | 8.32 | 5.94 | 6.74 | 7.35 |

The write time was compared once: the write bench on the drawn core at tt 1.2 V 27 C
(`signoff sim signoff/wattsi.toml write --corner tt --samples 0 --at vdd=1.2 --at temp=27`,
2026-12-20) gives 8.364 ns, the worse of its two writes, and the model with its default fit
8.549 ns (+2.2 %). No other corner or supply of the write was run against the model.

## Limits

Temperature is not a parameter: each corner's fit holds at that corner's temperature only.
The model has no mismatch, and the read access is that of column 15, the column with the
most load on its bitlines. A fit holds between 0.75 and 1.32 V: below 0.75 V the array's
contents become unknown, and outside the range the periphery stops. The benches leave out
the header's drop under load, so the model reads a few percent fast. The stand-ins of the
benches (the controller's output stages in the array bench, the drivers of the sensed
signals and the loads in the controller bench) are sized as the gates they stand for, with
their wire; a change to those gates must be followed in the benches. A client that breaks
the handshake contract (a request without Ready or with PD high, RR and WR together, A or D
moving in a handshake) is reported and counted in `violations`.

For benches, the model also has `stuck`, a mask of columns whose cells never flip (a write
to them reads back wrong and retries until the sequencer ends it), and `retries`, the count
of wrong read-backs.
