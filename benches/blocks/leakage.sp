* bitcell and precharge row leakage
.include cells/bitcell.sp
.include cells/prerow.sp

* one cell per bitline state, each on its own supply so its current can be read
* VDDP is off in power-down and the precharge devices pull the floating bitlines towards it,
* so bitlines at VSS bound the cell's leakage from above; bitlines at VDD bound it from below
vddlow vdd_low 0 {vdd}
vddhigh vdd_high 0 {vdd}
vbllow bl_low 0 0
vblhigh bl_high 0 {vdd}
vwl wl 0 0
xlow bl_low bl_low wl vdd_low 0 bitcell
xhigh bl_high bl_high wl vdd_high 0 bitcell

* precharge row idle on VDDP: precharge on, bitlines held at VDDP, PDONE high
vddp vddp 0 {vdd}
vpren pren_s 0 0
rpren pren_s pren 1k
xprerow pdone pbl0 pbl1 pbl2 pbl3 pbl4 pbl5 pbl6 pbl7 pbl8 pbl9 pbl10 pbl11 pbl12 pbl13 pbl14 pbl15 pblb0 pblb1 pblb2 pblb3 pblb4 pblb5 pblb6 pblb7 pblb8 pblb9 pblb10 pblb11 pblb12 pblb13 pblb14 pblb15 pren vddp 0 prerow
XCLpdone pdone 0 cparasitic c=5f

* a transient, not an operating point, so a latch that fails to settle shows up
.ic v(xlow.q)={vdd} v(xlow.qb)=0 v(xhigh.q)={vdd} v(xhigh.qb)=0
.save i(vddlow) i(vddhigh) i(vddp) v(xlow.q) v(xhigh.q) v(pdone)
.tran 0.1n 20n

.control
run
meas tran cell_low avg i(vddlow) from=10n to=20n
meas tran cell_high avg i(vddhigh) from=10n to=20n
meas tran row_idle avg i(vddp) from=10n to=20n
meas tran q_low find v(xlow.q) at=20n
meas tran q_high find v(xhigh.q) at=20n
let cell_low_na = -cell_low * 1e9
let cell_high_na = -cell_high * 1e9
let array_ua = -cell_low * 256 * 1e6
let prerow_na = -row_idle * 1e9
echo "cell_leak_bitlines_low_na = $&cell_low_na"
echo "cell_leak_bitlines_high_na = $&cell_high_na"
echo "array_leak_bound_ua = $&array_ua"
echo "prerow_idle_leak_na = $&prerow_na"
.endc
.end
