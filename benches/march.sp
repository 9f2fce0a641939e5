* march: checkerboard and inverse over all 16 words
.include cells/wattsi.sp
.include benches/harness.sp

* array preloaded with the inverse; the checkerboard written and read, then its inverse
.include build/programs/march/preload.sp

* rshunt: 1 pS from every node to ground gives floating nodes (internal nodes of off
* stacks, cold) a path; at most about 10 nA in all, on the safe side for the power-down
* current (doc/design-notes.md)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=5u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
* steps of at most 0.25 ns: with longer steps, runs ended with a timestep too small at the
* write drive or the return precharge (doc/design-notes.md)
.tran 0.1n {tstop} 0 0.25n
.save v(clk) v(rr) v(ra) v(wr) v(wa) v(ready) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set xtrtol=7
.include build/programs/march/client.ctl
set wr_singlescale
set wr_vecnames
wrdata march.dat rr ra wr wa ready pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
rusage time
.endc
