* sequencer wake and power-down
.include cells/seq.sp
.include cells/header.sp
.include cells/iso.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
VSUPPLY VDD 0 {vdd}

* clock
* 16 MHz; rising edges (50 %) at 10 ns + k * 62.5 ns.
VCLK clk_src 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 31.05n 62.5n)
RCLK clk_src CLK 200

* power-down request
* PD is high from power-on, falls 1 ns after the edge at 197.5 ns (the late
* case of the wake count) and rises again at 640 ns, with the macro idle.
VPD pd_src 0 pwl(0 {vdd} 198.4n {vdd} 198.6n 0 639.9n 0 640.1n {vdd})
RPD pd_src PD 200

* requests, idle
VRR rr_src 0 0
VWR wr_src 0 0
RRR rr_src RR 200
RWR wr_src WR 200

XSEQ HW_EN HS_EN ISO INIT READY CLK PD PDONE RR WR RA WA VDD 0 seq

* header and periphery
* The periphery is 3 pF, held in reset by INIT; precharge is on while INIT
* is high, so its PDONE output is high as soon as VDDP is.
XHEAD VDDP HW_EN HS_EN VDD 0 header
XCPER VDDP 0 cap_cmim w=44u l=44u

* isolation
* PDONE reaches the sequencer through its isolation gate, so it rises a gate
* delay after ISO falls. RA, WA and Q idle low.
XISO q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 RA WA PDONE
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDDP ISO VDD 0 iso

* loads
* INIT: about 20 controller gates and 16 output latches (about 55 fF) and
* 200 um of wire at 0.2 fF/um. ISO: 16 wordline clamps of 0.5/0.13 as one
* 16-finger device, and 100 um of wire. READY: a pin.
XCWINIT INIT 0 cparasitic c=95f
XNCLAMPS 0 ISO 0 0 sg13_lv_nmos w=8u l=0.13u ng=16 ad=2.72p as=2.89p pd=23.36u ps=24.82u
XCWISO ISO 0 cparasitic c=20f
XCWREADY READY 0 cparasitic c=5f

.ic v(VDDP)=0
.option method=gear reltol=1e-4
.csparam vdd={vdd}
.save v(CLK) v(PD) v(PDONE) v(HW_EN) v(HS_EN) v(ISO) v(INIT) v(READY) v(VDDP)
.tran 0.1n 1050n

.control
run
let half = vdd / 2
let period = 62.5e-9

* wake: PD falling to READY rising, and the CLK edges between them
meas tran t_pd_fall when v(PD)=$&half fall=1
meas tran t_ready when v(READY)=$&half rise=1
meas tran t_edge_before when v(CLK)=$&half rise=4
meas tran t_weak_on when v(HW_EN)=$&half rise=1 td=190n
meas tran t_strong_on when v(HS_EN)=$&half rise=1 td=190n
meas tran t_iso_off when v(ISO)=$&half fall=1 td=190n
meas tran t_pdone when v(PDONE)=$&half rise=1 td=200n
meas tran t_init_off when v(INIT)=$&half fall=1 td=190n
meas tran vddp_strong find v(VDDP) when v(HS_EN)=$&half rise=1 td=190n
let t_wake_ns = (t_ready - t_pd_fall) * 1e9
let wake_edges = floor((t_ready - t_edge_before) / period)
let t_weak_ns = (t_weak_on - t_pd_fall) * 1e9
let strong_edges = floor((t_strong_on - t_edge_before) / period)
let pdone_edges = floor((t_pdone - t_edge_before) / period)
let init_lead_ns = (t_init_off - t_ready) * 1e9

* power-down: order and edges from PD rising
meas tran t_pd_rise when v(PD)=$&half rise=1
meas tran t_edge_down when v(CLK)=$&half rise=11
meas tran t_ready_off when v(READY)=$&half fall=1
meas tran t_init_on when v(INIT)=$&half rise=1 td=600n
meas tran t_iso_on when v(ISO)=$&half rise=1 td=600n
meas tran t_strong_off when v(HS_EN)=$&half fall=1 td=600n
meas tran t_weak_off when v(HW_EN)=$&half fall=1 td=600n
let ready_off_edges = floor((t_ready_off - t_edge_down) / period)
let init_edges = floor((t_init_on - t_edge_down) / period)
let iso_edges = floor((t_iso_on - t_edge_down) / period)
let off_edges = floor((t_weak_off - t_edge_down) / period)
let order_errors = 0
if t_iso_on < t_init_on
  let order_errors = order_errors + 1
end
if t_strong_off < t_iso_on
  let order_errors = order_errors + 1
end
if t_weak_off < t_iso_on
  let order_errors = order_errors + 1
end

echo "t_wake_ns = $&t_wake_ns"
echo "wake_edges = $&wake_edges"
echo "t_weak_ns = $&t_weak_ns"
echo "strong_edges = $&strong_edges"
echo "vddp_strong = $&vddp_strong"
echo "pdone_edges = $&pdone_edges"
echo "ready_off_edges = $&ready_off_edges"
echo "init_edges = $&init_edges"
echo "iso_edges = $&iso_edges"
echo "off_edges = $&off_edges"
echo "order_errors = $&order_errors"
.endc
.end
