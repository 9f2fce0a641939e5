* isolation gates through a power-down
.include cells/iso.sp

* supplies
* VDD feeds the isolation gates alone, so its current is theirs. VDDP stands for the
* header: on, a 100 ns fall to 0 V from 40 ns (the periphery's inputs pass slowly through
* mid-rail), off, and a 20 ns weak-step rise from 240 ns.
VDD vdd 0 {vdd}
VSUPPLY vddp_src 0 pwl(0 {vdd} 40n {vdd} 140n 0 240n 0 260n {vdd})
RSUPPLY vddp_src vddp 10

* input drivers on VDDP
* QI is an output latch node (weak 0.15/0.26 pull-up), RAI and WAI are C-element stages,
* PDONEI the precharge row's inverter. Each driver's input is low, so every gate input
* follows VDDP up: outputs at 1 when ISO rises, and latches waking at 1 (the worst case).
.subckt isodrv Y A VDDP VSS wp=0.15u lp=0.26u wn=0.3u
XP Y A VDDP VDDP sg13_lv_pmos w={wp} l={lp} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends isodrv

* channel 0 toggles with ISO low: QI0 falls at 5 ns and rises at 12 ns
VTOGGLE toggle_src 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
RTOGGLE toggle_src toggle 200
VHOLD hold 0 0
XDQ0 qi0 toggle vddp 0 isodrv
XDQ1 qi1 hold vddp 0 isodrv
XDQ2 qi2 hold vddp 0 isodrv
XDQ3 qi3 hold vddp 0 isodrv
XDQ4 qi4 hold vddp 0 isodrv
XDQ5 qi5 hold vddp 0 isodrv
XDQ6 qi6 hold vddp 0 isodrv
XDQ7 qi7 hold vddp 0 isodrv
XDQ8 qi8 hold vddp 0 isodrv
XDQ9 qi9 hold vddp 0 isodrv
XDQ10 qi10 hold vddp 0 isodrv
XDQ11 qi11 hold vddp 0 isodrv
XDQ12 qi12 hold vddp 0 isodrv
XDQ13 qi13 hold vddp 0 isodrv
XDQ14 qi14 hold vddp 0 isodrv
XDQ15 qi15 hold vddp 0 isodrv
XDRA rai hold vddp 0 isodrv wp=0.6u lp=0.13u wn=0.3u
XDWA wai hold vddp 0 isodrv wp=0.6u lp=0.13u wn=0.3u
XDPD pdonei hold vddp 0 isodrv wp=1u lp=0.13u wn=0.5u

* ISO from the sequencer's buffer: rises at 20 ns with every output at 1, falls at 300 ns
VISO iso_src 0 pwl(0 0 20n 0 20.2n {vdd} 300n {vdd} 300.2n 0)
RISO iso_src iso 200

XISO q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa pdoneo
+ qi0 qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15 rai wai pdonei iso vdd 0 iso

* output loads: a pin or the sequencer's input buffer, and its wire
XCL0 q0 0 cparasitic c=10f
XCL1 q1 0 cparasitic c=10f
XCL2 q2 0 cparasitic c=10f
XCL3 q3 0 cparasitic c=10f
XCL4 q4 0 cparasitic c=10f
XCL5 q5 0 cparasitic c=10f
XCL6 q6 0 cparasitic c=10f
XCL7 q7 0 cparasitic c=10f
XCL8 q8 0 cparasitic c=10f
XCL9 q9 0 cparasitic c=10f
XCL10 q10 0 cparasitic c=10f
XCL11 q11 0 cparasitic c=10f
XCL12 q12 0 cparasitic c=10f
XCL13 q13 0 cparasitic c=10f
XCL14 q14 0 cparasitic c=10f
XCL15 q15 0 cparasitic c=10f
XCLRA ra 0 cparasitic c=10f
XCLWA wa 0 cparasitic c=10f
XCLPD pdoneo 0 cparasitic c=10f

.option method=gear reltol=1e-4
.csparam supply={vdd}
.save v(vdd) v(vddp) v(iso) v(qi0) i(VDD)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15) v(ra) v(wa) v(pdoneo)
.tran 0.05n 320n

.control
run
let half = supply / 2

* pass delays with ISO low, channel 0
let t_fall = -1
let t_rise = -1
meas tran t_fall trig v(qi0) val=$&half fall=1 targ v(q0) val=$&half fall=1
meas tran t_rise trig v(qi0) val=$&half rise=1 td=8n targ v(q0) val=$&half rise=1 td=8n

* ISO rising over outputs at 1
let t_iso = -1
meas tran t_iso trig v(iso) val=$&half rise=1 targ v(q0) val=$&half fall=1 td=15n

* highest output while isolated, from 10 ns after ISO rises (2.6 ns to fall at ss 0.75 V)
* to ISO's fall
let q_iso_max = -1
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa pdoneo
  let top = -1
  meas tran top max v($node) from=30n to=300n
  if top > q_iso_max
    let q_iso_max = top
  end
end

* supply current while isolated: VDDP at 0 V, and its peak as VDDP crosses mid-rail
meas tran i_leak avg i(VDD) from=180n to=240n
meas tran i_peak min i(VDD) from=40n to=140n

* outputs after ISO falls: every input woke at 1
let pass_errors = 0
foreach node q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa pdoneo
  let after = -1
  meas tran after find v($node) at=315n
  if after < 0.9 * supply
    let pass_errors = pass_errors + 1
  end
end

if t_fall > 0 & t_rise > 0 & t_iso > 0 & q_iso_max >= 0
  let t_pass_fall_ps = t_fall * 1e12
  let t_pass_rise_ps = t_rise * 1e12
  let t_iso_ps = t_iso * 1e12
  let q_iso_max_frac = q_iso_max / supply
  let i_iso_leak_na = -i_leak * 1e9
  let i_iso_crossing_ua = -i_peak * 1e6
  echo "t_pass_fall_ps = $&t_pass_fall_ps"
  echo "t_pass_rise_ps = $&t_pass_rise_ps"
  echo "t_iso_ps = $&t_iso_ps"
  echo "q_iso_max_frac = $&q_iso_max_frac"
  echo "i_iso_leak_na = $&i_iso_leak_na"
  echo "i_iso_crossing_ua = $&i_iso_crossing_ua"
  echo "pass_errors = $&pass_errors"
else
  echo "iso: a delay measurement failed"
  quit 1
end
.endc
.end
