* pd: supply current in power-down, from a stated state
.include cells/wattsi.sp

* supplies: the loads have their own
vdd vdd 0 pwl(0 0 5n {vdd})
vload vload 0 pwl(0 0 5n {vdd})

* PD high throughout; the sequencer starts in its off state and must stay there through
* four CLK periods, after which the clock stops low; every request, address and data
* input is held low by its driver
vpd spd 0 {vdd}
rpd spd pd 2k
vclk sclk 0 pulse(0 {vdd} 1n 200p 200p 31.05n 62.5n 4)
rclk sclk clk 2k
vlow slow 0 0
rrr slow rr 2k
rwr slow wr 2k
ra0 slow a0 2k
ra1 slow a1 2k
ra2 slow a2 2k
ra3 slow a3 2k
rd0 slow d0 2k
rd1 slow d1 2k
rd2 slow d2 2k
rd3 slow d3 2k
rd4 slow d4 2k
rd5 slow d5 2k
rd6 slow d6 2k
rd7 slow d7 2k
rd8 slow d8 2k
rd9 slow d9 2k
rd10 slow d10 2k
rd11 slow d11 2k
rd12 slow d12 2k
rd13 slow d13 2k
rd14 slow d14 2k
rd15 slow d15 2k

xw q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa ready
+ a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rr wr pd clk vdd 0 wattsi

* loads: one logic gate on every output
xloadq0 loadq0 q0 vload 0 sg13g2_inv_1
xloadq1 loadq1 q1 vload 0 sg13g2_inv_1
xloadq2 loadq2 q2 vload 0 sg13g2_inv_1
xloadq3 loadq3 q3 vload 0 sg13g2_inv_1
xloadq4 loadq4 q4 vload 0 sg13g2_inv_1
xloadq5 loadq5 q5 vload 0 sg13g2_inv_1
xloadq6 loadq6 q6 vload 0 sg13g2_inv_1
xloadq7 loadq7 q7 vload 0 sg13g2_inv_1
xloadq8 loadq8 q8 vload 0 sg13g2_inv_1
xloadq9 loadq9 q9 vload 0 sg13g2_inv_1
xloadq10 loadq10 q10 vload 0 sg13g2_inv_1
xloadq11 loadq11 q11 vload 0 sg13g2_inv_1
xloadq12 loadq12 q12 vload 0 sg13g2_inv_1
xloadq13 loadq13 q13 vload 0 sg13g2_inv_1
xloadq14 loadq14 q14 vload 0 sg13g2_inv_1
xloadq15 loadq15 q15 vload 0 sg13g2_inv_1
xloadra loadra ra vload 0 sg13g2_inv_1
xloadwa loadwa wa vload 0 sg13g2_inv_1
xloadready loadready ready vload 0 sg13g2_inv_1

* stated state: power-on with PD high, so the sequencer stays off (its outputs read off
* before its first evaluation, rtl/seq_cosim.sv) and the header never turns on: VDDP and
* the bitlines start at 0 V and stay where leakage holds them, the state of a long
* power-down; array checkerboard
.include build/programs/pd/preload.sp

* rshunt: 1 pS from every node to ground gives floating nodes (internal nodes of off
* stacks, cold) a path; at most about 10 nA in all, on the safe side for the power-down
* current (doc/design-notes.md)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
* i_pd_ua is the mean over the last 200 ns, which start 50 ns after the clock's last edge;
* at ff the 1 us run with twelve periods gave 0.477 uA there, this one 0.474 uA, at 41 %
* of the iterations (doc/design-notes.md)
.tran 0.1n 0.5u 0 5n
.save i(vdd) v(vdd)

.control
set xtrtol=7
* every step at a charge tolerance of 1e-15 C, as in the other benches (doc/design-notes.md)
option chgtol=1e-15
run
let ivdd = i(vdd)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pd.dat vdd ivdd
rusage time
.endc
