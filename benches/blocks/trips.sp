* outlatch trip points
.include cells/outlatch.sp

* supply and a column with BLB held high while BL is swept
VDDP vddp 0 {vdd}
VBL bl 0 0
VBLB blb 0 {vdd}
VD d 0 0
VRE re 0 0
VINIT init 0 0
XCOL qi rd good bad bl blb d re init vddp 0 outlatch_column

* gate loads standing for the tree and the isolation gate
XCQI qi 0 cparasitic c=2f

.dc VBL 0 {vdd} 0.5m

.control
run

* trips: where each stage's output crosses half the supply
let half = v(vddp)[0]/2
meas dc latch_trip when v(xcol.sbl)=$&half
meas dc detector_trip when v(xcol.lbl)=$&half
meas dc rd_trip when v(rd)=$&half
if length(latch_trip) = 1 & length(detector_trip) = 1 & length(rd_trip) = 1
  let latch_mv = 1000*latch_trip
  let detector_mv = 1000*detector_trip
  let gap_mv = latch_mv - detector_mv
  let rd_mv = 1000*rd_trip
  echo "latch_trip_mv = $&latch_mv"
  echo "detector_trip_mv = $&detector_mv"
  echo "trip_gap_mv = $&gap_mv"
  echo "rd_trip_mv = $&rd_mv"
else
  echo "trips: a measurement failed"
  quit 1
end
.endc
.end
