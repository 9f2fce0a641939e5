* march: checkerboard and inverse over all 16 words
.include cells/wattsi.sp
.include benches/harness.sp
.model client d_cosim simulation="$ROOT/build/client/march/client.so" delay=1p irreversible=2

* array preloaded with the inverse of the first pattern, so that every bit flips
.include build/programs/march/preload.ic

.option method=gear reltol=1e-3
.tran 50p 7u 0 0.5n
.save v(rr) v(ra) v(wr) v(wa) v(ready) v(pd) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
+ v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set xtrtol=7
stop when v(done) > 0.5
run
set wr_singlescale
set wr_vecnames
wrdata march.dat rr ra wr wa ready pd done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
rusage time
.endc
