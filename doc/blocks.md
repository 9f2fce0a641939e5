# Blocks and ports

wattsi is split into one block a file under `cells/`. Each block is a hand-written SPICE
subcircuit on sg13_lv devices. Ports are listed outputs first, then inputs, then supplies,
as in the kit's standard cells. Buses are written out bit by bit (`BL0 ... BL15`).

## Supplies

| net | domain |
|---|---|
| VDD | always on: array cells and their n-wells, wordline clamps, isolation gates, header gate drivers, sequencer |
| VDDP | gated periphery behind the header: precharge row, wordline sense, decoder and wordline drivers, write drivers, output latches, C-element tree, controller |
| VSS | ground, shared |

## Conventions

- A bitcell stores 1 when its node `q` (on the BL side) is high and `qb` (BLB side) is low.
  Reading a 1 discharges BLB; reading a 0 discharges BL.
- A write of D=1 pulls BLB low and leaves BL precharged; a write of D=0 pulls BL low.
- Every MOS device is an instance of `sg13_lv_nmos` or `sg13_lv_pmos` with `w`, `l`, `ng`
  and its junction geometry `ad as pd ps`. For one finger of width W with an unshared
  diffusion 0.34 um long, `as = ad = W*0.34u` and `ps = pd = 2*(W+0.34u)`.
- Estimated wire loads are the kit's wire capacitor, `XCW<name> node VSS cparasitic c=<value>`,
  with the length and the per-length figure it came from in a comment.
- Where mismatch matters (bitcells, sense inverters, detectors) every device is its own
  instance; `m=` is not used there.
- Internal nodes that benches probe keep plain names, for example
  `xcore.xarray.xr3c15.q` for the cell of row 3, column 15.

## Port table

| block | file | ports |
|---|---|---|
| bitcell | cells/bitcell.sp | `BL BLB WL VDD VSS` |
| array | cells/array.sp | `BL0..BL15 BLB0..BLB15 WL0..WL15 VDD VSS` (cell of row r, column c is `xr<r>c<c>`) |
| prerow | cells/prerow.sp | `PDONE BL0..BL15 BLB0..BLB15 PREN VDDP VSS` |
| wlsense | cells/wlsense.sp | `WLUP WLDN WL0..WL15 VDDP VSS` |
| core | cells/core.sp | `PDONE WLUP WLDN BL0..BL15 BLB0..BLB15 WL0..WL15 PREN VDD VDDP VSS` |
| wdriver | cells/wdriver.sp | `BL0..BL15 BLB0..BLB15 D0..D15 WE VDDP VSS` |
| outlatch | cells/outlatch.sp | `QI0..QI15 RD0..RD15 GOOD0..GOOD15 BAD0..BAD15 BL0..BL15 BLB0..BLB15 D0..D15 RE INIT VDDP VSS` |
| ctree | cells/ctree.sp | `RDONE WOK WBAD RD0..RD15 GOOD0..GOOD15 BAD0..BAD15 VDDP VSS` |
| decoder | cells/decoder.sp | `WL0..WL15 A0 A1 A2 A3 WLEN ISO VDDP VSS` |
| celem | cells/celem.sp | C-elements used by ctrl and ctree (see the file) |
| ctrl | cells/ctrl.sp | `PREN WLEN WE RE RA WA RR WR PDONE RDONE WOK WBAD WLUP WLDN INIT VDDP VSS` |
| header | cells/header.sp | `VDDP HW_EN HS_EN VDD VSS` |
| iso | cells/iso.sp | `Q0..Q15 RA WA PDONEO QI0..QI15 RAI WAI PDONEI ISO VDD VSS` |
| seq | cells/seq.sp | `HW_EN HS_EN ISO INIT READY CLK PD PDONE RR WR RA WA VDD VSS`: the Verilator model of rtl/seq.sv through d_cosim, with kit buffers (sg13g2_buf_*) at every pin |
| wattsi | cells/wattsi.sp | `Q0..Q15 RA WA READY A0 A1 A2 A3 D0..D15 RR WR PD CLK VDD VSS` |

## Signals between blocks

| signal | from | to | meaning |
|---|---|---|---|
| PREN | ctrl | prerow | precharge on while low; low in idle |
| PDONE | prerow | ctrl, iso | both bitlines of column 15 above the PDONE trip |
| WLEN | ctrl | decoder | wordline enable; the addressed wordline follows it |
| WLUP | wlsense | ctrl | a wordline is high at the far end (high trip) |
| WLDN | wlsense | ctrl | every wordline is low at the far end (low trip) |
| WE | ctrl | wdriver | write drivers on |
| RE | ctrl | outlatch | output latches open |
| RD*i* | outlatch | ctree | column *i* has one bitline below the read-detector trip |
| GOOD*i* | outlatch | ctree | column *i*'s bitline on the D*i* side is low (the driven one, or a correct read-back) |
| BAD*i* | outlatch | ctree | column *i*'s other bitline is low (a wrong read-back) |
| RDONE | ctree | ctrl | every column has resolved (C-element tree of RD) |
| WOK | ctree | ctrl | every column is GOOD (AND tree) |
| WBAD | ctree | ctrl | some column is BAD (OR tree) |
| INIT | seq | ctrl, outlatch | reset: precharge on, everything else off, latches low |
| ISO | seq | decoder clamps, iso gates | power-down isolation |
| HW_EN, HS_EN | seq | header | weak and strong header steps |
