# Timed model

`model/wattsi_model.sv` is a behavioural SystemVerilog model of the whole macro. It has the
ports of `cells/wattsi.sp` (Q[15:0], RA, WA, READY, A[3:0], D[15:0], RR, WR, PD, CLK), with
the supply as a real input `VDD` in volts and the corner as the parameter `CORNER` (tt, ss,
ff, sf or fs). It instantiates the power sequencer `rtl/seq.sv` itself, so that a client
runs against the same sequencer as the transistor benches. You compile it with the
sequencer and your client:

    iverilog -g2012 -o client.vvp client.sv model/wattsi_model.sv rtl/seq.sv

The model holds the 16 words on the always-on supply, answers both four-phase handshakes
with the delays below, and follows the sequencer through power-down: the header's weak and
strong steps, INIT (controller reset, output latches low), ISO (Q, RA, WA and PDONE held
low) and Ready. The supply is sampled at the start of each phase of an access, so you can
move `VDD` during a run. Every timed figure is from the model unless this page says
otherwise.

## Equations

Each delay is a charge over a current, with every current on the alpha-power law:

    I(VDD) = I_ref / SPEED x ((VDD - VT) / (VREF - VT))^ALPHA
    t_gate(VDD) = T_ref x SPEED x (VDD / VREF) x ((VREF - VT) / (VDD - VT))^ALPHA

I_ref and T_ref are a block's figures at the ss corner and VREF = 1.08 V, and SPEED scales
them to the corner. Read access (RR+ to RA+) is

    t_read = t_ctrl + t_wordline + C_BL (1 - R_VR) VDD / I_CELL + t_tree + t_ack

that is, the request releasing the precharge, the wordline reaching column 15, the bitline
falling to the read detector trip, the detectors with the C-element tree and PQ, and the
acknowledge. A write (WR+ to WA+) holds eight controller steps, the drive, the wordline
pulse, a precharge from ground and the read-back:

    t_write = 8 t_ctrl + C_BL (1 - R_VR) VDD / I_DRIVE + 2 t_tree + 2 t_wordline + t_wldn
              + C_BL R_PDONE VDD / I_PRE + C_BL (1 - R_VR) VDD / I_CELL + t_ack

The return phase of either handshake (request fall to acknowledge fall) lowers the
wordline, waits for the far-end sense, precharges from wherever the bitline has reached and
acknowledges:

    t_return = 3 t_ctrl + t_wldn + C_BL (R_PDONE VDD - V_low) / I_PRE + t_ack

where V_low is the bitline's level, R_VR VDD less what the cell has pulled since it crossed
the detector trip. A write whose read-back is wrong precharges and drives again, as the
controller does. The wake follows the sequencer's edges: the weak header step charges the
periphery (3 pF) in C VDD / I_WEAK, INIT holds the precharge on, and Ready comes from the
registered sequencer, five CLK edges after PD falls, plus the sequencer's output delay.

## Parameters

No block bench gives these figures yet. Each parameter is named after the block bench that
will; until then its value comes from the source in the last column. `model/fit.tcl` holds
the figures that it was fitted to and prints every fitted value below.

| parameter | value (ss, 1.08 V) | block bench to give it | present source |
|---|---|---|---|
| VT, ALPHA | 0.488 V, 1.88 | bitcell, each block | fit of read access at tt, 0.9 to 1.32 V (tt read runs) |
| SPEED | ss 1.000, tt 0.806, ff 0.651, sf 0.805, fs 0.824 | each block | read access at 1.08 V against ss, the slower of 0 and 70 C (corner read run; tt read runs) |
| T_CTRL | 1.290 ns | ctrl | joint fit of the ss read (corner read run) and the ss write (15.05 ns, CI) |
| T_WORDLINE | 0.992 ns | decoder, wlsense | the ss read, split as the plan's budget (1.3 of 3.3 ns) |
| C_BL | 15 fF | core | estimate beside the precharge devices in `cells/prerow.sp` |
| I_CELL | 10.61 uA | bitcell | the ss read's bitline term (1.2 of 3.3 ns of the budget) |
| I_DRIVE | 79.6 uA | wdriver | 7.5 x I_CELL, the ratio of the stand-in currents of `benches/blocks/ctrl_tt.sp` |
| I_PRE | 41.0 uA | prerow | 15 fF past 0.6 VDD in 0.15 ns at tt 1.2 V (`cells/prerow.sp`) |
| R_VR, R_PDONE | 0.40, 0.60 of VDD | trips, pdone_trip | trip points at 1.08 V in the plan |
| T_TREE | 0.382 ns | ctree | the ss read, split as the budget (0.5 of 3.3 ns) |
| T_ACK | 0.229 ns | ctrl, iso | the ss read, split as the budget (0.3 of 3.3 ns) |
| T_WLDN | 0.477 ns | wlsense | 302 ps at tt (design notes, "WLDN slow") |
| T_SEQ_OUT | 0.158 ns | seq | 0.1 ns at tt, an estimate from the bridge, logic and buffer delays of `cells/seq.sp` |
| C_PERIPHERY, I_WEAK_TT | 3 pF, 540 uA at tt 1.2 V | header | `benches/blocks/header_tt.sp` and the note in `cells/header.sp` |

The runs, all on the schematic:

- tt read runs: `signoff sim signoff/wattsi.toml read --corner tt --samples 0` (1.08 V at 0
  and 70 C, 1.2 V at 27 C) and the same with `--at vdd=0.9,1.32 --at temp=27`, 2026-12-20.
  Read access 5.038 ns at 0.9 V, 3.069 ns at 1.08 V, 2.391 ns at 1.2 V, 1.976 ns at 1.32 V.
- corner read run: `signoff sim signoff/wattsi.toml read --corner ss,ff,sf,fs --samples 0
  --at vdd=1.08 --at temp=0,70`, 2026-12-20. Read access at 1.08 V, 0 and 70 C: ss 3.808
  and 3.795 ns, ff 2.429 and 2.480 ns, sf 3.064 and 3.051 ns, fs 3.065 and 3.139 ns.
- CI: the sign-off run of 2026-12-20 in `README.md`. Write time 15.05 ns at ss 1.08 V, 9.42
  ns at ff 1.08 V, 9.33 ns at tt 1.2 V.

## Agreement with the runs

The model was fitted to the tt read runs, the read at 1.08 V at every corner and the write
at ss 1.08 V. Against the schematic runs that it was not fitted to (`tclsh model/fit.tcl`):

| figure | schematic | model | error |
|---|---|---|---|
| write, ff 1.08 V | 9.42 ns | 9.80 ns | +4.0 % |
| write, tt 1.2 V | 9.33 ns | 9.52 ns | +2.1 % |
| wake, PD falling 1 ns after an edge, 1.08 V | 311.3 to 311.5 ns | 311.5 ns plus 0.16 ns (ss) | under 0.1 % |

The alpha-power law fits the four tt read runs within 0.5 %. The comparison with the
extracted layout (`model.read_error_pct`) is not made yet: no block is drawn.

## Curves

Read access and write time against supply, from the model (`model/curves.sv`):

| VDD (V) | read ss | read tt | read ff | write ss | write tt | write ff |
|---|---|---|---|---|---|---|
| 0.75 | 12.25 ns | 9.87 ns | 7.97 ns | 48.4 ns | 39.0 ns | 31.5 ns |
| 0.90 | 6.28 ns | 5.06 ns | 4.09 ns | 24.8 ns | 20.0 ns | 16.1 ns |
| 1.08 | 3.81 ns | 3.07 ns | 2.48 ns | 15.05 ns | 12.13 ns | 9.80 ns |
| 1.20 | 2.99 ns | 2.41 ns | 1.95 ns | 11.8 ns | 9.53 ns | 7.69 ns |
| 1.32 | 2.46 ns | 1.98 ns | 1.60 ns | 9.70 ns | 7.82 ns | 6.32 ns |

To print the whole table, every 0.05 V and at every corner:

    iverilog -g2012 -o build/curves.vvp model/curves.sv model/wattsi_model.sv rtl/seq.sv
    vvp -n build/curves.vvp

## Limits

Every corner uses the VT and ALPHA of the tt fit, so below 0.9 V the slow corners are
likely optimistic: no run at 0.75 V has completed yet. Temperature is not a parameter: each
corner's SPEED is that of the slower of 0 and 70 C at 1.08 V. The model judges the supply
in the specification's range alone: below 0.75 V the array's contents become unknown, and
outside the range the periphery stops. A client that breaks the handshake contract (a
request without Ready or with PD high, RR and WR together, A or D moving in a handshake) is
reported and counted in `violations`.

For benches, the model also has `stuck`, a mask of columns whose cells never flip (a write
to them reads back wrong and retries until the sequencer ends it), and `retries`, the count
of wrong read-backs.
