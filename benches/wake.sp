* wake: three power-down cycles, then every word read back
.include cells/wattsi.sp
.include benches/harness.sp

* 0xFFFF read before the first power-down leaves the output latches at 1, and the first
* read after the last wake comes 2 us after Ready, clock stopped, with the bitlines held
* only by the precharge (benches/program.tcl)
.include build/programs/wake/preload.sp

* rshunt: 1 pS from every node to ground gives floating nodes (internal nodes of off
* stacks, cold) a path; at most about 10 nA in all, on the safe side for the power-down
* current (doc/design-notes.md)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=8u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
* steps of up to 0.25 ns, the bound of every whole-macro deck: with no largest step given,
* ngspice bounds the step by the .tran step. Between accesses (power-down, dwell, wake and
* idle) the client lifts it to a fiftieth of the stop time, 160 ns, where 0.25 ns steps
* would cost several times the run; it returns before every request (benches/program.tcl,
* doc/design-notes.md)
.tran 0.25n {tstop}
.save v(clk) v(rr) v(ra) v(wr) v(wa) v(ready) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) v(vdd) v(xw.hs_en)
+ v(xw.vddp)

.control
set xtrtol=7
.include build/programs/wake/client.ctl
let ivdd = i(vdd)
let vdd = v(vdd)
let hs_en = v(xw.hs_en)
let vddp = v(xw.vddp)
set wr_singlescale
set wr_vecnames
wrdata wake.dat rr ra ready pd vdd ivdd hs_en vddp q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
rusage all
.endc
