* far-end wordline sense timing and trips
.include cells/wlsense.sp

* supply
vddp vddp 0 {vdd}

* row drivers for rows 0, 7 and 15: the decoder's wordline inverter, fed through 200 ohm
* standing for its row NOR; each row is high for 6 ns in turn, from 2, 12 and 22 ns
vrow0 row0_s 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 8n 0 8.05n {vdd})
vrow7 row7_s 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd})
vrow15 row15_s 0 pwl(0 {vdd} 22n {vdd} 22.05n 0 28n 0 28.05n {vdd})
rrow0 row0_s row0_b 200
rrow7 row7_s row7_b 200
rrow15 row15_s row15_b 200
XPD0 wl0 row0_b vddp vddp sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XND0 wl0 row0_b 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPD7 wl7 row7_b vddp vddp sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XND7 wl7 row7_b 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPD15 wl15 row15_b vddp vddp sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XND15 wl15 row15_b 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* wordlines 0, 7 and 15 to the far end
* 56 um of Metal1 at 0.2 fF/um split between the ends, 40 ohm between them, and the 16
* cells' pass gates as two 16-finger devices (one with its storage node low, one with both
* terminals high)
vbitline bitline 0 {vdd}
XCWN0 wl0 0 cparasitic c=5.6f
XRW0 wl0 far0 Rparasitic r=40
XCWF0 far0 0 cparasitic c=5.6f
XNGL0 0 far0 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH0 bitline far0 bitline 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN7 wl7 0 cparasitic c=5.6f
XRW7 wl7 far7 Rparasitic r=40
XCWF7 far7 0 cparasitic c=5.6f
XNGL7 0 far7 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH7 bitline far7 bitline 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN15 wl15 0 cparasitic c=5.6f
XRW15 wl15 far15 Rparasitic r=40
XCWF15 far15 0 cparasitic c=5.6f
XNGL15 0 far15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH15 bitline far15 bitline 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u

* idle wordlines, held low by their drivers
vidle idle_s 0 0
ridle1 idle_s idle1 1k
ridle2 idle_s idle2 1k
ridle3 idle_s idle3 1k
ridle4 idle_s idle4 1k
ridle5 idle_s idle5 1k
ridle6 idle_s idle6 1k
ridle8 idle_s idle8 1k
ridle9 idle_s idle9 1k
ridle10 idle_s idle10 1k
ridle11 idle_s idle11 1k
ridle12 idle_s idle12 1k
ridle13 idle_s idle13 1k
ridle14 idle_s idle14 1k

* sense under test
xsense wlup wldn far0 idle1 idle2 idle3 idle4 idle5 idle6 far7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 far15 vddp 0 wlsense

* loads: the controller's inputs (about 5 fF) and 75 um of wire back to the column-0 side
XCLwlup wlup 0 cparasitic c=20f
XCLwldn wldn 0 cparasitic c=20f

* a second sense for the trips, wordline 0 swept and the others at ground
vsweep sweep 0 0
xtrip trip_up trip_dn sweep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp 0 wlsense
XCLtrip_up trip_up 0 cparasitic c=20f
XCLtrip_dn trip_dn 0 cparasitic c=20f

.option method=gear reltol=1e-4
.save v(vddp) v(far0) v(far7) v(far15) v(wlup) v(wldn) v(trip_up) v(trip_dn) v(sweep)

.control
op
let supply = v(vddp)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* trips: wordline 0 where each output crosses half the supply
dc vsweep 0 $supply 1m
meas dc up_trip when v(trip_up)=$half rise=1
meas dc dn_trip when v(trip_dn)=$half fall=1
if length(up_trip) = 1 & length(dn_trip) = 1
  let wlup_trip_frac = up_trip / $supply
  let wldn_trip_frac = dn_trip / $supply
  set wlup_trip_frac = "$&wlup_trip_frac"
  set wldn_trip_frac = "$&wldn_trip_frac"
else
  echo "wlsense: a trip measurement failed"
  quit 1
end

* delays: far-end wordline at half the supply to each output at half, rows 0, 7, 15
tran 10p 32n
meas tran up0 trig v(far0) val=$half rise=1 targ v(wlup) val=$half rise=1
meas tran up7 trig v(far7) val=$half rise=1 targ v(wlup) val=$half rise=2
meas tran up15 trig v(far15) val=$half rise=1 targ v(wlup) val=$half rise=3
meas tran dn0 trig v(far0) val=$half fall=1 targ v(wldn) val=$half rise=1
meas tran dn7 trig v(far7) val=$half fall=1 targ v(wldn) val=$half rise=2
meas tran dn15 trig v(far15) val=$half fall=1 targ v(wldn) val=$half rise=3
meas tran upf0 trig v(far0) val=$half fall=1 targ v(wlup) val=$half fall=1
meas tran upf7 trig v(far7) val=$half fall=1 targ v(wlup) val=$half fall=2
meas tran upf15 trig v(far15) val=$half fall=1 targ v(wlup) val=$half fall=3
meas tran dnf0 trig v(far0) val=$half rise=1 targ v(wldn) val=$half fall=1
meas tran dnf7 trig v(far7) val=$half rise=1 targ v(wldn) val=$half fall=2
meas tran dnf15 trig v(far15) val=$half rise=1 targ v(wldn) val=$half fall=3
if length(up0) = 1 & length(up7) = 1 & length(up15) = 1 & length(dn0) = 1 & length(dn7) = 1 & length(dn15) = 1 & length(upf0) = 1 & length(upf7) = 1 & length(upf15) = 1 & length(dnf0) = 1 & length(dnf7) = 1 & length(dnf15) = 1
else
  echo "wlsense: a delay measurement failed"
  quit 1
end

* take the slowest row of each
set t_wlup = "$&up0"
if up7 gt $t_wlup
  set t_wlup = "$&up7"
end
if up15 gt $t_wlup
  set t_wlup = "$&up15"
end
set t_wldn = "$&dn0"
if dn7 gt $t_wldn
  set t_wldn = "$&dn7"
end
if dn15 gt $t_wldn
  set t_wldn = "$&dn15"
end
set t_wlup_fall = "$&upf0"
if upf7 gt $t_wlup_fall
  set t_wlup_fall = "$&upf7"
end
if upf15 gt $t_wlup_fall
  set t_wlup_fall = "$&upf15"
end
set t_wldn_fall = "$&dnf0"
if dnf7 gt $t_wldn_fall
  set t_wldn_fall = "$&dnf7"
end
if dnf15 gt $t_wldn_fall
  set t_wldn_fall = "$&dnf15"
end

let t_wlup_ps = $t_wlup * 1e12
let t_wldn_ps = $t_wldn * 1e12
let t_wlup_fall_ps = $t_wlup_fall * 1e12
let t_wldn_fall_ps = $t_wldn_fall * 1e12
echo "wlup_trip_frac = $wlup_trip_frac"
echo "wldn_trip_frac = $wldn_trip_frac"
echo "t_wlup_ps = $&t_wlup_ps"
echo "t_wldn_ps = $&t_wldn_ps"
echo "t_wlup_fall_ps = $&t_wlup_fall_ps"
echo "t_wldn_fall_ps = $&t_wldn_fall_ps"
.endc
.end
