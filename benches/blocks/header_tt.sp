* header weak and strong steps
.include cells/header.sp

* supply and header
VSUPPLY VDD 0 {vdd}
XHEAD VDDP hw_en hs_en VDD 0 header

* enables from the sequencer's drivers
* Weak step at 5 ns, strong step one CLK period (62.5 ns) later, both off at 150 ns.
VHW hw_src 0 pwl(0 0 5n 0 5.2n {vdd} 150n {vdd} 150.2n 0)
VHS hs_src 0 pwl(0 0 67.5n 0 67.7n {vdd} 150n {vdd} 150.2n 0)
RHW hw_src hw_en 200
RHS hs_src hs_en 200

* periphery
* 3 pF of switched periphery capacitance (bitlines, wordline and control
* lines, latches), and a 470 ohm peak load (2.2 mA at tt 1.2 V with its
* switch; a precharge of every bitline on top of the decoder and controller)
* on from 100 ns to 130 ns. From 160 ns the same load holds VDDP near 0 V,
* as the periphery's leakage does in a long power-down, so the header sees
* its full drain voltage while its leakage is measured.
XCPER VDDP 0 cap_cmim w=44u l=44u
XRLOAD VDDP load_node 0 rppd w=2u l=3.5u
XNLOAD load_node act 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=4.08p pd=13.36u ps=17.04u
VACT act_src 0 pwl(0 0 100n 0 100.2n {vdd} 130n {vdd} 130.2n 0 160n 0 160.2n {vdd})
RACT act_src act 200

.ic v(VDDP)=0
.option method=gear reltol=1e-4
.save v(VDDP) v(VDD) i(VSUPPLY)
.tran 0.1n 400n

.control
run

* weak step: peak supply current and VDDP after one CLK period
meas tran i_inrush min i(VSUPPLY) from=5n to=67n
meas tran vddp_weak_end find v(VDDP) at=67.5n

* strong step
meas tran i_strong min i(VSUPPLY) from=67.5n to=99n

* drop at the peak load
meas tran vddp_load find v(VDDP) at=129n
meas tran vdd_load find v(VDD) at=129n
meas tran i_load find i(VSUPPLY) at=129n

* power-down leakage, VDDP held low
meas tran i_leak avg i(VSUPPLY) from=300n to=400n
meas tran vddp_off find v(VDDP) at=400n

let i_inrush_ma = -i_inrush * 1e3
let i_strong_ma = -i_strong * 1e3
let i_load_ma = -i_load * 1e3
let drop_pct = 100 * (vdd_load - vddp_load) / vdd_load
let i_header_leak_na = -i_leak * 1e9
echo "i_inrush_ma = $&i_inrush_ma"
echo "vddp_weak_end = $&vddp_weak_end"
echo "i_strong_ma = $&i_strong_ma"
echo "i_load_ma = $&i_load_ma"
echo "drop_pct = $&drop_pct"
echo "i_header_leak_na = $&i_header_leak_na"
.endc
.end
