# wattsi datasheet

wattsi is a 256-bit (16 words of 16 bits) speed-independent SRAM hard macro on IHP SG13G2,
sg13_lv devices only, for an always-on domain on a supply of 0.75 to 1.32 V over 0 to 70 C.
Every read and write is a four-phase handshake that completes on sensed events: no delay
line sets any of its timing. A power sequencer gates the periphery behind a PMOS header in
power-down, while the array keeps its data on the always-on supply.

Unless a figure says otherwise, it comes from the sign-off run of 2026-12-21 ("CI", `.ci/run`
on a clean clone, commit 4880402): ngspice on the schematic periphery with the drawn core's capacitance
extraction. Figures from the timed model (`doc/model.md`) say so.

## Block diagram

See `README.md`. The core (array, precharge row, column 15's precharge detector and the
far-end wordline sense) is drawn (`doc/layout.md`); the decoder, write drivers, output
latches, completion trees, controller, header and isolation gates are schematic.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 0.75 to 1.32 V; the array and the always-on gates |
| A[3:0] | in | word address, stable from before RR+ or WR+ until RA- or WA- |
| D[15:0] | in | write data, stable from before WR+ until WA- |
| RR, RA | in, out | four-phase read request and acknowledge |
| WR, WA | in, out | four-phase write request and acknowledge |
| Q[15:0] | out | read data, valid from RA+ until the next RR+ or PD; low in power-down |
| PD | in | power-down request, asynchronous; high for at least 40 CLK periods after VDD has reached 0.75 V |
| CLK | in | 16 MHz clock of the power sequencer only |
| READY | out | powered, precharged and accepting requests |

## Operations

| operation | you drive | the macro answers |
|---|---|---|
| read | A, then RR+; RR- after RA+ | RA+ with Q valid; RA- once RR is low and the array is precharged |
| write | A and D, then WR+; WR- after WA+ | WA+ once every column has read back its D bit; WA- once WR is low and the array is precharged |
| power-down | PD+ (RR and WR low, or a handshake in progress) | READY-, the open handshake closes (or 32 periods pass), INIT, ISO, header off |
| wake | PD- | weak header step at once, strong step at the second CLK edge, READY+ at the fifth |

RR and WR rise only while READY is high and PD low, and never both at once. A write whose
read-back disagrees with D in any column is driven again until it reads back right.

## Handshakes

```
read    RR  __/~~~~~~~~~~~~\________________
        RA  ________/~~~~~~~~~~~~~~~\_______     RA+ after the slowest column resolves;
        Q   ========X valid ===================   RA- after RR- and the return precharge
            |access|

write   WR  __/~~~~~~~~~~~~~~~~~~\___________
        WA  ______________/~~~~~~~~~~~\______     WA+ after drive, wordline pulse,
            |    write    |                      precharge and read-back of every column
```

## Operating conditions and corners

| parameter | range |
|---|---|
| supply VDD | 0.75 to 1.32 V |
| temperature | 0 to 70 C |
| CLK | 16 MHz |

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss | slow | 0.75 V | 0 C | worst case |
| ff | fast | 1.32 V | 70 C | best case |
| sf | slow NMOS, fast PMOS | 0.75 V | 0 C | typical |
| fs | fast NMOS, slow PMOS | 0.75 V | 70 C | typical |

## Timing

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| read access at 1.08 V, worst of 0 and 70 C (ns) | 2.62 | 3.35 | 2.08 | 2.63 | 2.67 | at most 6 |
| read access at the corner's own VDD (ns) | 2.05 | 15.19 | 1.45 | 9.59 | 7.68 | |
| read margin at RA+ at the corner's own VDD (mV) | 505.7 | 194.7 | 609.4 | 283.3 | 249.9 | at least 150 |
| write, WR+ to WA+, at 1.08 V, worst of 0 and 70 C (ns) | 10.96 | 14.09 | 8.54 | 10.76 | 11.24 | at most 10 (stretch) |
| wake-up, PD- to READY+, at 1.08 V, worst of 0 and 70 C (ns) | 311.9 | 311.0 | 311.6 | 311.1 | 311.5 | at most 400 |

The read margin over 20 mismatch samples at tt 1.2 V is 486.2 mV at worst. At tt 1.2 V a
write takes 8.52 ns. The write bench steps at most 0.1 ns, the other benches 0.25 ns
(`doc/design-notes.md`, "The NaN follows a diverging Newton iteration").

## Energy and leakage

| figure | value | limit |
|---|---|---|
| write energy, all 16 bits flipping, tt 1.2 V (pJ) | 4.39 (not met) | at most 4 |
| write energy, all 16 bits flipping, 1.08 V, 0 and 70 C (pJ) | 3.44 (ss 0 C) to 3.67 (ff 70 C) | |
| power-down current at 1.32 V, 70 C (uA) | 0.474 (ff); 0.015 (ss) to 0.122 (sf) | at most 1 |

`make energy` splits the write at tt 1.2 V by block and phase (`doc/design-notes.md`, Write
energy): the precharge row takes 1.49 pJ, the output latches 0.96, the completion trees
0.61 and the controller 0.60.

## Layout and area

![Drawn core](layout.png)

| part | area | view |
|---|---|---|
| core (array, precharge row, column-15 detector, wordline sense) | 4668.6 um2, 18.2 um2 a bit | drawn, `signoff/core.toml` |
| array with its ties | 1897.7 um2, 7.41 um2 a bit | drawn |
| power sequencer | 1999.5 um2 of standard cells after the flow (1583.9 after synthesis) | routed, `flow/` |
| header, decoder, write drivers, output latches, trees, controller, isolation | not drawn | schematic |

## Curves

Read access and write time against VDD: the lines are the timed model with its default fit
(`doc/model-curves.txt`, `make model-curves`), the points the transistors in CI
(`doc/datasheet-points.txt`). `gnuplot doc/plots.gp` draws every picture of this section. The model is 2 to
4 % fast (3.22 against 3.35 ns at ss 1.08 V, 14.71 against 15.19 ns at ss 0.75 V); the
model bench in the sign-off gives its largest read-access error at each corner.

![Read access against VDD](read-access.png)

![Write time against VDD](write-time.png)

Write energy and wake-up against VDD at tt: the points are the transistors
(`doc/datasheet-supply.txt`, the runs it names, schematic periphery with the drawn core's
extraction, 2026-12-20). The write energy follows a charge of 3.05 pF times VDD for every
write that flips all 16 bits (the line, fitted to the 27 C points): 1.67 pJ at 0.75 V, 2.42
at 0.9 V, 4.38 at 1.2 V and 5.37 at 1.32 V. The write at 1.08 V 27 C stopped in the
simulator with a timestep too small, so 1.08 V shows the sign-off's 0 and 70 C runs (3.50
and 3.55 pJ); with the write bench's present 0.1 ns step bound it runs through, 3.51 pJ and
10.94 ns (`signoff sim signoff/wattsi.toml write --corner tt --at vdd=1.08 --at temp=27
--samples 0`, 2026-12-21). The wake-up is set by the sequencer's five CLK edges: 311.6 ns at 0.75 V,
311.4 ns at 1.08 V and 311.3 ns at 1.32 V.

![Write energy against VDD](write-energy.png)

![Wake-up against VDD](wake-time.png)
