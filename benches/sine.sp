* sinusoidal supply: both polarities of two words over one period
.include cells/wattsi.sp
.include benches/sine_harness.sp

* words 3 and 12 start as the inverse of their first patterns, the rest as a checkerboard
.include build/programs/sine/preload.sp

* rshunt: 1 pS from every node to ground, as in the other whole-macro benches
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=4u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
.csparam sineperiod={1/fsupply}
.csparam sinephase={phasestart}
* steps of at most 0.25 ns: with longer steps, runs ended with a timestep too small at the
* write drive or the return precharge (doc/design-notes.md)
.tran 0.1n {tstop} 0 0.25n
.save v(vdd) v(clk) v(pd) v(ready) v(rr) v(ra) v(wr) v(wa) v(halfra) v(halfwa)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set xtrtol=7
.include build/programs/sine/sine_client.ctl
set wr_singlescale
set wr_vecnames
wrdata sine.dat vdd rr ra wr wa ready q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
rusage all
.endc
