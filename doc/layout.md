# Core layout

The core (`cells/core.sp`: the 16 x 16 array, the precharge row with column 15's detector,
and the far-end wordline sense) is drawn by one Magic script, `layout/core.tcl`, from the
kit's device generators. Nothing drawn is committed: you build the layout from the script.

![The drawn core](layout.png)

The picture is the drawn layout (`make layout`, drawn with `layout/plot.py`), with the
implants hidden: active and poly in the array, metal 2 bitlines running down to the bottom
edge, the metal-3 channel with its metal-2 and metal-4 stubs, and the wordlines' metal-2
lines rising on the right.

## Floorplan

| region | place | content |
|---|---|---|
| array | bottom, x from 1.8 um | 16 rows of 16 cells; even rows as drawn, odd rows mirrored, so that two rows share each VDD rail and n-well, and two wordline rails meet at each NMOS edge |
| tie columns | left of column 0, between columns 7 and 8, right of column 15 | one substrate tie to VSS and one n-well tie to VDD in every row, so that no device lies more than about 11 um from a tie |
| precharge row | above row 15 | per column PL and PR sharing their VDDP contact, PE above them, one poly pad for the three gates on the precharge line (metal 1); an n-well tie to VDDP above each tie column |
| logic row A | on the precharge row, mirrored | precharge buffer (its output drops to the precharge line over column 2), the NAND3, NAND3, NAND2 and NOR3 joins of both senses, and column 15's detector, whose NAND2 inputs are BL15 and BLB15 carried straight up |
| channel | above row A | one metal-3 track a net, 0.6 um apart; row A reaches it on metal 2, row B on metal 4 |
| logic row B | top | the first stage of the wordline sense (a NOR2 pair per two rows, high and low trip) and the WLUP inverter |
| wordline lines | right of the array | each wordline rail runs on past column 15 to its own metal-2 line, 1 um apart, up to its track |

Column 15 is an ordinary column at the far end. The wordline rails, the precharge line and
the ports of the controller's signals start at the left edge, where the decoder and the
controller sit. The precharge row's n-well (VDDP) lies 2.3 um from the array's (VDD); the
kit asks for 1.8 um between wells on different nets.

## Bitcell

The cell is 2.78 um along the wordline by 2.53 um along the bitline (7.03 um2), under the
kit's ordinary logic rules. It is left-right symmetric: BL and BLB each see one pass gate,
one contact and one metal-2 line at the same distance from the cell's VSS line.

| layer | use |
|---|---|
| active | one NMOS strip (BL, pass gate, q, pull-down, VSS, pull-down, qb, pass gate, BLB) and one PMOS strip (q, pull-up, VDD, pull-up, qb) |
| poly | the two gate lines, and two cross-couple pads in the gap between the strips |
| metal 1 | wordline rail (the row's NMOS edge), VDD rail (the PMOS edge, shared with the mirrored row), q and qb |
| metal 2 | VSS line in the middle, BL and BLB 0.6 um either side of it; the bitlines of neighbouring columns lie 1.38 um apart |

The device sizes are the schematic's: pass gate 0.40/0.13, pull-down 0.60/0.13, pull-up
0.15/0.30 um.

## Ports

| port | layer | edge |
|---|---|---|
| WL0 to WL15 | metal 1 | left |
| BL0 to BL15, BLB0 to BLB15 | metal 2 | bottom |
| PREN, PDONE, WLUP, WLDN | metal 3 | left |
| VDD | metal 2 | left, along the array |
| VDDP | metal 2 | left, along the precharge row and the logic rows |
| VSS | metal 1 | bottom rail, under the array |

## Area

| part | size | area |
|---|---|---|
| core | 64.77 x 72.08 um | 4668.6 um2, 18.2 um2 a bit |
| array with its tie columns | 46.88 x 40.48 um | 1897.7 um2, 7.41 um2 a bit |
| bitcell | 2.78 x 2.53 um | 7.03 um2 |

The core's area is signoff's figure `core.area_um2` (its bounding box), from
`signoff run signoff/core.toml -j 1` of 2026-12-20; the other two follow from the script's
pitches. The two logic rows and their channel take about 40 % of the core.

## Extracted capacitance

Wiring capacitance of the extracted core (`signoff extract signoff/core.toml core` of
2026-12-20, Magic, capacitance only; device junctions and gates are in the device models):

| net | least | typical | most |
|---|---|---|---|
| bitline (BL, BLB) | 11.5 fF | 11.8 fF | 12.8 fF (BL15) |
| wordline | 23.6 fF (WL15) | 33.4 fF | 39.1 fF (WL1) |
| cell node (q, qb) | 0.97 fF | 0.99 fF | 1.00 fF |
| every net of the core | 0.11 fF (inner stack nodes of the sense) | 0.99 fF | |

The wordlines carry their metal-2 lines up to the sense and their tracks in the channel, so
the lower rows, whose lines are longest, carry the most; about half of a wordline's wiring
is coupling to its neighbours. The total wiring is 1155 fF (`core.wiring_fF`).

## Building and checking

| command | what it does |
|---|---|
| `make layout` | runs `layout/core.tcl` in Magic (`magic -dnull -noconsole`, the kit's Magic setup) and writes `build/layout/core.gds` and the `.mag` files beside it |
| `signoff run signoff/core.toml` | the kit's KLayout DRC (one thread a deck with `-j 1`), LVS against `cells/core.sp` with Magic and netgen, extraction, the core's row at the five locked corners on the extracted netlist, and the layout fault |
| `signoff extract signoff/core.toml core` | writes the extracted netlist, `build/extracted/core.spice` |
| `make layout-plot` | redraws the picture above with `layout/plot.py` in KLayout, with the kit's layer colours |

The core's row, `bitline_discharge`, is column 15's bitline pulled by one cell from its
wordline at half the supply to the read detector's trip (0.4 VDD), at most 3 ns
(`benches/blocks/core_discharge.sp`, on the core alone with 4 fF a bitline standing for the
write driver and the output latch).

| corner | extracted | schematic |
|---|---|---|
| tt 1.2 V 27 C | 0.27 ns | 0.21 ns |
| ss 0.75 V 0 C | 1.67 ns | 1.41 ns |
| ff 1.32 V 70 C | 0.20 ns | 0.15 ns |
| sf 0.75 V 0 C | 1.30 ns | 1.06 ns |
| fs 0.75 V 70 C | 0.72 ns | 0.58 ns |

The extracted figures are from `signoff run signoff/core.toml -j 1` and the schematic ones
from `make -f benches/review.mk build/review/core_discharge/CORNER/ok`, both of 2026-12-20.
In every run the cell kept its data (`read_flips = 0`). The undriven BLB15 ends 30 to 70 mV
above the supply in both views; the cause was not examined.

The layout fault, `tests/faults/core_precharge_via_missing.patch`, leaves out the vias from
the precharge pull-ups to the bitlines; the core's LVS fails on it.
