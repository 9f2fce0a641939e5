* precharge done trip
.include cells/prerow.sp

* supply; precharge held off so the sweep alone sets the bitlines
vddp vddp 0 {vdd}
vpren pren 0 {vdd}

* every bitline follows the sweep, column 15's pair together
vbitline bitline 0 0
xprerow pdone bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline pren vddp 0 prerow

* load: controller and isolation gate inputs with 20 um of wire
XCWpdone pdone 0 cparasitic c=5f

.control
op
let supply = v(vddp)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"
dc vbitline 0 $supply 1m
meas dc trip_rise when v(pdone)=$half rise=1
set trip_rise = "$&trip_rise"
dc vbitline $supply 0 -1m
meas dc trip_fall when v(pdone)=$half fall=1
set trip_fall = "$&trip_fall"
let trip_mv = ($trip_rise + $trip_fall) / 2 * 1000
let trip_frac = ($trip_rise + $trip_fall) / 2 / $supply
echo "pdone_trip_mv = $&trip_mv"
echo "pdone_trip_frac = $&trip_frac"
.endc
.end
