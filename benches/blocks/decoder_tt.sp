* decoder wordline timing and clamps
.include cells/decoder.sp

* supplies
* VDDP stands for the header: on, then a power-down ramp and a 20 ns wake ramp.
VSUPPLY vddp_src 0 pwl(0 {vdd} 52n {vdd} 57n 0 62n 0 82n {vdd})
RSUPPLY vddp_src VDDP 10

* address pins and WLEN
* Rows 0, 5, 10 and 15 in turn; each address is set at least 2 ns before
* WLEN rises and WLEN is high for 4 ns, from 5, 17, 29 and 41 ns.
VA0 a0_src 0 pwl(0 0 15n 0 15.1n {vdd} 27n {vdd} 27.1n 0 39n 0 39.1n {vdd})
VA1 a1_src 0 pwl(0 0 27n 0 27.1n {vdd})
VA2 a2_src 0 pwl(0 0 15n 0 15.1n {vdd} 27n {vdd} 27.1n 0 39n 0 39.1n {vdd})
VA3 a3_src 0 pwl(0 0 27n 0 27.1n {vdd})
RA0 a0_src A0 200
RA1 a1_src A1 200
RA2 a2_src A2 200
RA3 a3_src A3 200
VWLEN wlen_src 0 pwl(0 0 5n 0 5.05n {vdd} 9n {vdd} 9.05n 0 17n 0 17.05n {vdd} 21n {vdd} 21.05n 0
+ 29n 0 29.05n {vdd} 33n {vdd} 33.05n 0 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0)
RWLEN wlen_src WLEN 200

* isolation
* ISO rises at 50 ns with WLEN low, and holds through the power-down and wake.
VISO iso_src 0 pwl(0 0 50n 0 50.2n {vdd})
RISO iso_src ISO 200

XDEC wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 A0 A1 A2 A3 WLEN ISO VDDP 0 decoder

* wordline loads
* Per row: 16 cells' two pass gates, 0.40/0.13 each, as two 16-finger
* devices at the far end (one with its storage node low, channel formed;
* one with both terminals high); 56 um of Metal1 at 0.2 fF/um, split
* between the ends, and its 40 ohm, as in the wordline sense's bench.
VBL bl 0 {vdd}
XCWN0 wl0 0 cparasitic c=5.6f
XRW0 wl0 far0 Rparasitic r=40
XCWF0 far0 0 cparasitic c=5.6f
XNGL0 0 far0 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH0 bl far0 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN1 wl1 0 cparasitic c=5.6f
XRW1 wl1 far1 Rparasitic r=40
XCWF1 far1 0 cparasitic c=5.6f
XNGL1 0 far1 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH1 bl far1 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN2 wl2 0 cparasitic c=5.6f
XRW2 wl2 far2 Rparasitic r=40
XCWF2 far2 0 cparasitic c=5.6f
XNGL2 0 far2 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH2 bl far2 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN3 wl3 0 cparasitic c=5.6f
XRW3 wl3 far3 Rparasitic r=40
XCWF3 far3 0 cparasitic c=5.6f
XNGL3 0 far3 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH3 bl far3 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN4 wl4 0 cparasitic c=5.6f
XRW4 wl4 far4 Rparasitic r=40
XCWF4 far4 0 cparasitic c=5.6f
XNGL4 0 far4 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH4 bl far4 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN5 wl5 0 cparasitic c=5.6f
XRW5 wl5 far5 Rparasitic r=40
XCWF5 far5 0 cparasitic c=5.6f
XNGL5 0 far5 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH5 bl far5 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN6 wl6 0 cparasitic c=5.6f
XRW6 wl6 far6 Rparasitic r=40
XCWF6 far6 0 cparasitic c=5.6f
XNGL6 0 far6 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH6 bl far6 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN7 wl7 0 cparasitic c=5.6f
XRW7 wl7 far7 Rparasitic r=40
XCWF7 far7 0 cparasitic c=5.6f
XNGL7 0 far7 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH7 bl far7 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN8 wl8 0 cparasitic c=5.6f
XRW8 wl8 far8 Rparasitic r=40
XCWF8 far8 0 cparasitic c=5.6f
XNGL8 0 far8 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH8 bl far8 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN9 wl9 0 cparasitic c=5.6f
XRW9 wl9 far9 Rparasitic r=40
XCWF9 far9 0 cparasitic c=5.6f
XNGL9 0 far9 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH9 bl far9 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN10 wl10 0 cparasitic c=5.6f
XRW10 wl10 far10 Rparasitic r=40
XCWF10 far10 0 cparasitic c=5.6f
XNGL10 0 far10 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH10 bl far10 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN11 wl11 0 cparasitic c=5.6f
XRW11 wl11 far11 Rparasitic r=40
XCWF11 far11 0 cparasitic c=5.6f
XNGL11 0 far11 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH11 bl far11 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN12 wl12 0 cparasitic c=5.6f
XRW12 wl12 far12 Rparasitic r=40
XCWF12 far12 0 cparasitic c=5.6f
XNGL12 0 far12 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH12 bl far12 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN13 wl13 0 cparasitic c=5.6f
XRW13 wl13 far13 Rparasitic r=40
XCWF13 far13 0 cparasitic c=5.6f
XNGL13 0 far13 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH13 bl far13 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN14 wl14 0 cparasitic c=5.6f
XRW14 wl14 far14 Rparasitic r=40
XCWF14 far14 0 cparasitic c=5.6f
XNGL14 0 far14 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH14 bl far14 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XCWN15 wl15 0 cparasitic c=5.6f
XRW15 wl15 far15 Rparasitic r=40
XCWF15 far15 0 cparasitic c=5.6f
XNGL15 0 far15 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u
XNGH15 bl far15 bl 0 sg13_lv_nmos w=6.4u l=0.13u ng=16 ad=2.176p as=2.312p pd=29.01u ps=30.83u

.option method=gear reltol=1e-4
.csparam vdd={vdd}
.save v(WLEN) v(ISO) v(VDDP) v(far0) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7) v(far8) v(far9) v(far10) v(far11) v(far12) v(far13) v(far14) v(far15)
.tran 0.02n 90n

.control
run

* wordline rise and fall, WLEN to far end, each addressed row
let half = vdd / 2
let t_wl = 0
let t_wl_off = 0
meas tran t_on0 trig v(WLEN) val=$&half rise=1 td=4n targ v(far0) val=$&half rise=1 td=4n
meas tran t_off0 trig v(WLEN) val=$&half fall=1 td=6n targ v(far0) val=$&half fall=1 td=6n
if t_on0 > t_wl
  let t_wl = t_on0
end
if t_off0 > t_wl_off
  let t_wl_off = t_off0
end
meas tran t_on5 trig v(WLEN) val=$&half rise=1 td=16n targ v(far5) val=$&half rise=1 td=16n
meas tran t_off5 trig v(WLEN) val=$&half fall=1 td=18n targ v(far5) val=$&half fall=1 td=18n
if t_on5 > t_wl
  let t_wl = t_on5
end
if t_off5 > t_wl_off
  let t_wl_off = t_off5
end
meas tran t_on10 trig v(WLEN) val=$&half rise=1 td=28n targ v(far10) val=$&half rise=1 td=28n
meas tran t_off10 trig v(WLEN) val=$&half fall=1 td=30n targ v(far10) val=$&half fall=1 td=30n
if t_on10 > t_wl
  let t_wl = t_on10
end
if t_off10 > t_wl_off
  let t_wl_off = t_off10
end
meas tran t_on15 trig v(WLEN) val=$&half rise=1 td=40n targ v(far15) val=$&half rise=1 td=40n
meas tran t_off15 trig v(WLEN) val=$&half fall=1 td=42n targ v(far15) val=$&half fall=1 td=42n
if t_on15 > t_wl
  let t_wl = t_on15
end
if t_off15 > t_wl_off
  let t_wl_off = t_off15
end

* decode check
* At the top of each pulse the addressed row must be high and the other
* fifteen must add up to under 0.1 V.
let wl_sum = v(far0) + v(far1) + v(far2) + v(far3) + v(far4) + v(far5) + v(far6) + v(far7) + v(far8) + v(far9) + v(far10) + v(far11) + v(far12) + v(far13) + v(far14) + v(far15)
let decode_errors = 0
meas tran sel0 find v(far0) at=8n
meas tran sum0 find wl_sum at=8n
if sel0 < 0.9 * vdd
  let decode_errors = decode_errors + 1
end
if sum0 - sel0 > 0.1
  let decode_errors = decode_errors + 1
end
meas tran sel5 find v(far5) at=20n
meas tran sum5 find wl_sum at=20n
if sel5 < 0.9 * vdd
  let decode_errors = decode_errors + 1
end
if sum5 - sel5 > 0.1
  let decode_errors = decode_errors + 1
end
meas tran sel10 find v(far10) at=32n
meas tran sum10 find wl_sum at=32n
if sel10 < 0.9 * vdd
  let decode_errors = decode_errors + 1
end
if sum10 - sel10 > 0.1
  let decode_errors = decode_errors + 1
end
meas tran sel15 find v(far15) at=44n
meas tran sum15 find wl_sum at=44n
if sel15 < 0.9 * vdd
  let decode_errors = decode_errors + 1
end
if sum15 - sel15 > 0.1
  let decode_errors = decode_errors + 1
end

* clamps: highest wordline while ISO is high, through power-down and wake
let wl_iso_max = 0
meas tran iso_max0 max v(far0) from=51n to=90n
if iso_max0 > wl_iso_max
  let wl_iso_max = iso_max0
end
meas tran iso_max1 max v(far1) from=51n to=90n
if iso_max1 > wl_iso_max
  let wl_iso_max = iso_max1
end
meas tran iso_max2 max v(far2) from=51n to=90n
if iso_max2 > wl_iso_max
  let wl_iso_max = iso_max2
end
meas tran iso_max3 max v(far3) from=51n to=90n
if iso_max3 > wl_iso_max
  let wl_iso_max = iso_max3
end
meas tran iso_max4 max v(far4) from=51n to=90n
if iso_max4 > wl_iso_max
  let wl_iso_max = iso_max4
end
meas tran iso_max5 max v(far5) from=51n to=90n
if iso_max5 > wl_iso_max
  let wl_iso_max = iso_max5
end
meas tran iso_max6 max v(far6) from=51n to=90n
if iso_max6 > wl_iso_max
  let wl_iso_max = iso_max6
end
meas tran iso_max7 max v(far7) from=51n to=90n
if iso_max7 > wl_iso_max
  let wl_iso_max = iso_max7
end
meas tran iso_max8 max v(far8) from=51n to=90n
if iso_max8 > wl_iso_max
  let wl_iso_max = iso_max8
end
meas tran iso_max9 max v(far9) from=51n to=90n
if iso_max9 > wl_iso_max
  let wl_iso_max = iso_max9
end
meas tran iso_max10 max v(far10) from=51n to=90n
if iso_max10 > wl_iso_max
  let wl_iso_max = iso_max10
end
meas tran iso_max11 max v(far11) from=51n to=90n
if iso_max11 > wl_iso_max
  let wl_iso_max = iso_max11
end
meas tran iso_max12 max v(far12) from=51n to=90n
if iso_max12 > wl_iso_max
  let wl_iso_max = iso_max12
end
meas tran iso_max13 max v(far13) from=51n to=90n
if iso_max13 > wl_iso_max
  let wl_iso_max = iso_max13
end
meas tran iso_max14 max v(far14) from=51n to=90n
if iso_max14 > wl_iso_max
  let wl_iso_max = iso_max14
end
meas tran iso_max15 max v(far15) from=51n to=90n
if iso_max15 > wl_iso_max
  let wl_iso_max = iso_max15
end

let t_wl_ns = t_wl * 1e9
let t_wl_off_ns = t_wl_off * 1e9
let wl_iso_max_mv = wl_iso_max * 1e3
echo "t_wl_ns = $&t_wl_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "decode_errors = $&decode_errors"
echo "wl_iso_max_mv = $&wl_iso_max_mv"
.endc
.end
