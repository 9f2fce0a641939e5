# Design notes

Each design failure met while building wattsi, with its cause and its fix. Figures are from
schematic simulation unless a note says otherwise.

## Bitcell and array

**Write-trip figure meaningless at sf.** The first write-trip deck gave 69 mV at sf 0.75 V
0 C. During its 400 ns quasi-static wordline ramp, the cell being written slowly discharged
the floating undriven bitline, so the static figure described no real write. The deck now
searches for the least level of a 1 ns flat-top wordline pulse that still flips the cell,
starting from precharged bitlines.

**Cell of the first sizes not writable with margin at ss.** With pass gate 0.30/0.13,
pull-up 0.15/0.26 and pull-down 0.50/0.13, the margin at ss 0.75 V 0 C was 96.7 mV
(`benches/blocks/write_trip.sp`). With about 0.1 V of pass-gate overdrive the flip is slow,
so the margin depends on the pulse length (a 20 ns pulse gave 139 mV). The cell is now pass
gate 0.40/0.13, pull-down 0.60/0.13 and pull-up 0.15/0.30: 112.5 mV at ss and 124.8 mV at sf
for a 1 ns pulse.

**WLDN slow.** WLDN rose 381 ps after the wordline at tt and 1.6 to 1.7 ns at sf and fs
0.75 V. The low trip needed a weak four-PMOS stack lifting wide NMOS drains, whose own drain
capacitance slowed it, so upsizing did not help. The first stage is now NOR2: 302 ps at tt
and 1.1 to 1.2 ns at sf and fs.

## Sequencer and co-simulation

**Co-simulation library with no name.** ngspice's `vlnggen` names its output after the first
argument ending in `.v`, so a `.sv` source gave a hidden file `.so`. The make rules link the
top source into the build folder under a `.v` name; Verilator still reads it as
SystemVerilog.

**Header on before the wake.** With PD high from the start, HW_EN and HS_EN rose at the first
clock edge and charged VDDP before the measured wake. Verilator starts every register at 0,
and a PD synchroniser flop at 0 meant PD low. The flop now stores the inverse of PD, so an
all-zero start is OFF.

**Every XSPICE path 1 ns late.** The weak header step started 1.2 ns after PD fell, and a
bench client reacted 2 ns late. The adc bridge, the dac bridge and d_cosim each default to
1 ns of delay. Every bridge and d_cosim model now states its delay.

**A request racing PD could be judged idle.** A request that rose just before PD could miss
the first PD sample, be judged idle at the drain's first edge, and see INIT in the middle of
its access (found by reasoning). The drain now counts idle only from its second edge;
power-down reaches OFF one period later (edge 6).

## Benches

**Figures empty in control scripts.** Vectors made with `let` are lost when a new analysis
plot starts, `>` inside `let` is read as output redirection, and nested `max()` in `let` hung
ngspice. Block benches carry values in `set` variables and compare with `gt`; the
whole-macro benches write waveforms and leave every figure to `benches/figures.tcl`.
