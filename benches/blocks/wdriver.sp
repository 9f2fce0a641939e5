* write driver against the cell
.include cells/bitcell.sp
.include cells/prerow.sp
.include cells/outlatch.sp
.include cells/wdriver.sp

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* controls from the controller's stages, 1 kohm sources with 80 ps edges
* precharge off at 2 ns, drive from 2.5 ns to 13 ns, precharge on again at 14 ns
vpren pren_s 0 pwl(0 0 2n 0 2.08n {vdd} 14n {vdd} 14.08n 0)
rpren pren_s pren 1k
vwe we_s 0 pwl(0 0 2.5n 0 2.58n {vdd} 13n {vdd} 13.08n 0)
rwe we_s we 1k

* data: column 0 writes 0, column 1 writes 1, the others 0 on spare bitlines
vdlow d_low_s 0 0
rdlow d_low_s d_low 1k
vdhigh d_high_s 0 {vdd}
rdhigh d_high_s d_high 1k

* wordline of row 15
* The decoder's row NOR (200 ohm) into its 3/1.2 driver, then 56 um of Metal1 with the
* other 14 columns' pass gates (one of each pair with its storage node low, the other
* with both terminals high), to the two columns at the far end. It rises 5.5 ns after
* WE, later than any drive to the detector trip, and is high for 2 ns.
vrow row_s 0 pwl(0 {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd})
rrow row_s row_b 200
XPD wl_near row_b vddp vddp sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XND wl_near row_b 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
vbitline bitline 0 {vdd}
XCWN wl_near 0 cparasitic c=5.6f
XRW wl_near wl_far Rparasitic r=40
XCWF wl_far 0 cparasitic c=5.6f
XNGL 0 wl_far 0 0 sg13_lv_nmos w=5.6u l=0.13u ng=14 ad=1.904p as=2.04p pd=25.4u ps=27.2u
XNGH bitline wl_far bitline 0 sg13_lv_nmos w=5.6u l=0.13u ng=14 ad=1.904p as=2.04p pd=25.4u ps=27.2u

* idle wordlines, held low by their drivers
vwloff wl_off_s 0 0
rwloff wl_off_s wl_off 1k

* two columns of 16 cells; row 15 is addressed
xc0r0 bl0 blb0 wl_off vdd 0 bitcell
xc0r1 bl0 blb0 wl_off vdd 0 bitcell
xc0r2 bl0 blb0 wl_off vdd 0 bitcell
xc0r3 bl0 blb0 wl_off vdd 0 bitcell
xc0r4 bl0 blb0 wl_off vdd 0 bitcell
xc0r5 bl0 blb0 wl_off vdd 0 bitcell
xc0r6 bl0 blb0 wl_off vdd 0 bitcell
xc0r7 bl0 blb0 wl_off vdd 0 bitcell
xc0r8 bl0 blb0 wl_off vdd 0 bitcell
xc0r9 bl0 blb0 wl_off vdd 0 bitcell
xc0r10 bl0 blb0 wl_off vdd 0 bitcell
xc0r11 bl0 blb0 wl_off vdd 0 bitcell
xc0r12 bl0 blb0 wl_off vdd 0 bitcell
xc0r13 bl0 blb0 wl_off vdd 0 bitcell
xc0r14 bl0 blb0 wl_off vdd 0 bitcell
xc0r15 bl0 blb0 wl_far vdd 0 bitcell
xc1r0 bl1 blb1 wl_off vdd 0 bitcell
xc1r1 bl1 blb1 wl_off vdd 0 bitcell
xc1r2 bl1 blb1 wl_off vdd 0 bitcell
xc1r3 bl1 blb1 wl_off vdd 0 bitcell
xc1r4 bl1 blb1 wl_off vdd 0 bitcell
xc1r5 bl1 blb1 wl_off vdd 0 bitcell
xc1r6 bl1 blb1 wl_off vdd 0 bitcell
xc1r7 bl1 blb1 wl_off vdd 0 bitcell
xc1r8 bl1 blb1 wl_off vdd 0 bitcell
xc1r9 bl1 blb1 wl_off vdd 0 bitcell
xc1r10 bl1 blb1 wl_off vdd 0 bitcell
xc1r11 bl1 blb1 wl_off vdd 0 bitcell
xc1r12 bl1 blb1 wl_off vdd 0 bitcell
xc1r13 bl1 blb1 wl_off vdd 0 bitcell
xc1r14 bl1 blb1 wl_off vdd 0 bitcell
xc1r15 bl1 blb1 wl_far vdd 0 bitcell

* bitline wire, 28.8 um at 0.25 fF/um
XCWbl0 bl0 0 cparasitic c=7.2f
XCWblb0 blb0 0 cparasitic c=7.2f
XCWbl1 bl1 0 cparasitic c=7.2f
XCWblb1 blb1 0 cparasitic c=7.2f
XCWspare bl_spare 0 cparasitic c=100f
XCWspareb blb_spare 0 cparasitic c=100f

* precharge row, write drivers and the columns' detectors
xprerow pdone bl0 bl1 bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare blb0 blb1 blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare pren vddp 0 prerow
xdriver bl0 bl1 bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare blb0 blb1 blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare d_low d_high d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low we vddp 0 wdriver
vre re 0 0
vinit init 0 0
xcol0 qi0 rd0 good0 bad0 bl0 blb0 d_low re init vddp 0 outlatch_column
xcol1 qi1 rd1 good1 bad1 bl1 blb1 d_high re init vddp 0 outlatch_column

* loads: a tree gate on each detector output, the controller on PDONE
XCLrd0 rd0 0 cparasitic c=1f
XCLgood0 good0 0 cparasitic c=1f
XCLbad0 bad0 0 cparasitic c=1f
XCLrd1 rd1 0 cparasitic c=1f
XCLgood1 good1 0 cparasitic c=1f
XCLbad1 bad1 0 cparasitic c=1f
XCLpdone pdone 0 cparasitic c=5f
XCLqi0 qi0 0 cparasitic c=2f
XCLqi1 qi1 0 cparasitic c=2f

* every cell starts with the other value; the idle ones put their high node on the
* driven bitline, where their leakage opposes the driver
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl_spare)={vdd} v(blb_spare)={vdd}
.ic v(xc0r0.q)={vdd} v(xc0r0.qb)=0 v(xc1r0.q)=0 v(xc1r0.qb)={vdd} v(xc0r1.q)={vdd} v(xc0r1.qb)=0 v(xc1r1.q)=0 v(xc1r1.qb)={vdd}
.ic v(xc0r2.q)={vdd} v(xc0r2.qb)=0 v(xc1r2.q)=0 v(xc1r2.qb)={vdd} v(xc0r3.q)={vdd} v(xc0r3.qb)=0 v(xc1r3.q)=0 v(xc1r3.qb)={vdd}
.ic v(xc0r4.q)={vdd} v(xc0r4.qb)=0 v(xc1r4.q)=0 v(xc1r4.qb)={vdd} v(xc0r5.q)={vdd} v(xc0r5.qb)=0 v(xc1r5.q)=0 v(xc1r5.qb)={vdd}
.ic v(xc0r6.q)={vdd} v(xc0r6.qb)=0 v(xc1r6.q)=0 v(xc1r6.qb)={vdd} v(xc0r7.q)={vdd} v(xc0r7.qb)=0 v(xc1r7.q)=0 v(xc1r7.qb)={vdd}
.ic v(xc0r8.q)={vdd} v(xc0r8.qb)=0 v(xc1r8.q)=0 v(xc1r8.qb)={vdd} v(xc0r9.q)={vdd} v(xc0r9.qb)=0 v(xc1r9.q)=0 v(xc1r9.qb)={vdd}
.ic v(xc0r10.q)={vdd} v(xc0r10.qb)=0 v(xc1r10.q)=0 v(xc1r10.qb)={vdd} v(xc0r11.q)={vdd} v(xc0r11.qb)=0 v(xc1r11.q)=0 v(xc1r11.qb)={vdd}
.ic v(xc0r12.q)={vdd} v(xc0r12.qb)=0 v(xc1r12.q)=0 v(xc1r12.qb)={vdd} v(xc0r13.q)={vdd} v(xc0r13.qb)=0 v(xc1r13.q)=0 v(xc1r13.qb)={vdd}
.ic v(xc0r14.q)={vdd} v(xc0r14.qb)=0 v(xc1r14.q)=0 v(xc1r14.qb)={vdd} v(xc0r15.q)={vdd} v(xc0r15.qb)=0 v(xc1r15.q)=0 v(xc1r15.qb)={vdd}
.option method=gear reltol=1e-4
.csparam supply={vdd}
.save v(we) v(wl_far) v(bl0) v(blb1) v(good0) v(good1) v(bad0) v(bad1)
+ v(xc0r15.q) v(xc0r15.qb) v(xc1r15.q) v(xc1r15.qb)
.tran 10p 16n

.control
run
let half = supply / 2

* drive: WE to each column's GOOD, the driven bitline below the detector trip
let t_drive0 = -1
let t_drive1 = -1
let t_wordline = -1
meas tran t_drive0 trig v(we) val=$&half rise=1 targ v(good0) val=$&half rise=1
meas tran t_drive1 trig v(we) val=$&half rise=1 targ v(good1) val=$&half rise=1
meas tran t_wordline when v(wl_far)=$&half rise=1
meas tran t_wordline_off when v(wl_far)=$&half fall=1

* the pulse: driven bitlines, their detectors and the undriven side, from the wordline's
* rise to 0.5 ns after its fall
let to = t_wordline_off + 0.5e-9
meas tran good0_min min v(good0) from=$&t_wordline to=$&to
meas tran good1_min min v(good1) from=$&t_wordline to=$&to
meas tran bl0_peak max v(bl0) from=$&t_wordline to=$&to
meas tran blb1_peak max v(blb1) from=$&t_wordline to=$&to
meas tran bad0_max max v(bad0) from=$&t_wordline to=$&to
meas tran bad1_max max v(bad1) from=$&t_wordline to=$&to

* cells after the pulse, before the drive ends
meas tran q0 find v(xc0r15.q) at=12.5n
meas tran qb0 find v(xc0r15.qb) at=12.5n
meas tran q1 find v(xc1r15.q) at=12.5n
meas tran qb1 find v(xc1r15.qb) at=12.5n

if t_drive0 > 0 & t_drive1 > 0 & t_wordline > 0
  let t_drive_ps = 1e12 * t_drive0
  if t_drive1 > t_drive0
    let t_drive_ps = 1e12 * t_drive1
  end
  let drive_before_wordline = (2.5e-9 + t_drive_ps * 1e-12) lt t_wordline
  let good_min_frac = good0_min / supply
  if good1_min < good0_min
    let good_min_frac = good1_min / supply
  end
  let bl_peak_frac = bl0_peak / supply
  if blb1_peak > bl0_peak
    let bl_peak_frac = blb1_peak / supply
  end
  let bad_max_frac = bad0_max / supply
  if bad1_max > bad0_max
    let bad_max_frac = bad1_max / supply
  end
  let cells_written = ((qb0 - q0) gt half) + ((q1 - qb1) gt half)
  echo "t_drive_ps = $&t_drive_ps"
  echo "drive_before_wordline = $&drive_before_wordline"
  echo "good_min_frac = $&good_min_frac"
  echo "bl_peak_frac = $&bl_peak_frac"
  echo "bad_max_frac = $&bad_max_frac"
  echo "cells_written = $&cells_written"
else
  echo "wdriver: the drive or the wordline never crossed half the supply"
  quit 1
end
.endc
.end
