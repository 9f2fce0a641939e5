* read: access time and read margin over back-to-back reads of opposite data
.include cells/wattsi.sp
.include benches/harness.sp

* words of opposite data at both ends of the decoder, read back to back
.include build/programs/read/preload.sp

* rshunt: 1 pS from every node to ground gives floating nodes (internal nodes of off
* stacks, cold) a path; at most about 10 nA in all, on the safe side for the power-down
* current (doc/design-notes.md)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=2u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
* steps of at most 0.25 ns: with longer steps, runs ended with a timestep too small at the
* write drive or the return precharge (doc/design-notes.md); 0.1 ns, as the write bench
* steps, costs the sign-off about nine minutes more over the read's 35 runs and the model
* bench's reads, which its hour cannot take
.tran 0.1n {tstop} 0 0.25n
.save v(clk) v(wa) v(wr) v(pd) v(ready) v(rr) v(ra) v(xw.pdone) v(xw.re) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
+ v(q12) v(q13) v(q14) v(q15) v(xw.bl0) v(xw.blb0) v(xw.bl1) v(xw.blb1) v(xw.bl2)
+ v(xw.blb2) v(xw.bl3) v(xw.blb3) v(xw.bl4) v(xw.blb4) v(xw.bl5) v(xw.blb5) v(xw.bl6) v(xw.blb6)
+ v(xw.bl7) v(xw.blb7) v(xw.bl8) v(xw.blb8) v(xw.bl9) v(xw.blb9) v(xw.bl10) v(xw.blb10)
+ v(xw.bl11) v(xw.blb11) v(xw.bl12) v(xw.blb12) v(xw.bl13) v(xw.blb13) v(xw.bl14) v(xw.blb14)
+ v(xw.bl15) v(xw.blb15) v(xw.xoutlatch.xc0.sbl) v(xw.xoutlatch.xc0.sblb) v(xw.xoutlatch.xc1.sbl)
+ v(xw.xoutlatch.xc1.sblb) v(xw.xoutlatch.xc2.sbl) v(xw.xoutlatch.xc2.sblb) v(xw.xoutlatch.xc3.sbl)
+ v(xw.xoutlatch.xc3.sblb) v(xw.xoutlatch.xc4.sbl) v(xw.xoutlatch.xc4.sblb) v(xw.xoutlatch.xc5.sbl)
+ v(xw.xoutlatch.xc5.sblb) v(xw.xoutlatch.xc6.sbl) v(xw.xoutlatch.xc6.sblb) v(xw.xoutlatch.xc7.sbl)
+ v(xw.xoutlatch.xc7.sblb) v(xw.xoutlatch.xc8.sbl) v(xw.xoutlatch.xc8.sblb) v(xw.xoutlatch.xc9.sbl)
+ v(xw.xoutlatch.xc9.sblb) v(xw.xoutlatch.xc10.sbl) v(xw.xoutlatch.xc10.sblb) v(xw.xoutlatch.xc11.sbl)
+ v(xw.xoutlatch.xc11.sblb) v(xw.xoutlatch.xc12.sbl) v(xw.xoutlatch.xc12.sblb) v(xw.xoutlatch.xc13.sbl)
+ v(xw.xoutlatch.xc13.sblb) v(xw.xoutlatch.xc14.sbl) v(xw.xoutlatch.xc14.sblb) v(xw.xoutlatch.xc15.sbl)
+ v(xw.xoutlatch.xc15.sblb)

.control
set xtrtol=7
.include build/programs/read/client.ctl
let bl0 = v(xw.bl0)
let bl1 = v(xw.bl1)
let bl2 = v(xw.bl2)
let bl3 = v(xw.bl3)
let bl4 = v(xw.bl4)
let bl5 = v(xw.bl5)
let bl6 = v(xw.bl6)
let bl7 = v(xw.bl7)
let bl8 = v(xw.bl8)
let bl9 = v(xw.bl9)
let bl10 = v(xw.bl10)
let bl11 = v(xw.bl11)
let bl12 = v(xw.bl12)
let bl13 = v(xw.bl13)
let bl14 = v(xw.bl14)
let bl15 = v(xw.bl15)
let blb0 = v(xw.blb0)
let blb1 = v(xw.blb1)
let blb2 = v(xw.blb2)
let blb3 = v(xw.blb3)
let blb4 = v(xw.blb4)
let blb5 = v(xw.blb5)
let blb6 = v(xw.blb6)
let blb7 = v(xw.blb7)
let blb8 = v(xw.blb8)
let blb9 = v(xw.blb9)
let blb10 = v(xw.blb10)
let blb11 = v(xw.blb11)
let blb12 = v(xw.blb12)
let blb13 = v(xw.blb13)
let blb14 = v(xw.blb14)
let blb15 = v(xw.blb15)
let sbl0 = v(xw.xoutlatch.xc0.sbl)
let sbl1 = v(xw.xoutlatch.xc1.sbl)
let sbl2 = v(xw.xoutlatch.xc2.sbl)
let sbl3 = v(xw.xoutlatch.xc3.sbl)
let sbl4 = v(xw.xoutlatch.xc4.sbl)
let sbl5 = v(xw.xoutlatch.xc5.sbl)
let sbl6 = v(xw.xoutlatch.xc6.sbl)
let sbl7 = v(xw.xoutlatch.xc7.sbl)
let sbl8 = v(xw.xoutlatch.xc8.sbl)
let sbl9 = v(xw.xoutlatch.xc9.sbl)
let sbl10 = v(xw.xoutlatch.xc10.sbl)
let sbl11 = v(xw.xoutlatch.xc11.sbl)
let sbl12 = v(xw.xoutlatch.xc12.sbl)
let sbl13 = v(xw.xoutlatch.xc13.sbl)
let sbl14 = v(xw.xoutlatch.xc14.sbl)
let sbl15 = v(xw.xoutlatch.xc15.sbl)
let sblb0 = v(xw.xoutlatch.xc0.sblb)
let sblb1 = v(xw.xoutlatch.xc1.sblb)
let sblb2 = v(xw.xoutlatch.xc2.sblb)
let sblb3 = v(xw.xoutlatch.xc3.sblb)
let sblb4 = v(xw.xoutlatch.xc4.sblb)
let sblb5 = v(xw.xoutlatch.xc5.sblb)
let sblb6 = v(xw.xoutlatch.xc6.sblb)
let sblb7 = v(xw.xoutlatch.xc7.sblb)
let sblb8 = v(xw.xoutlatch.xc8.sblb)
let sblb9 = v(xw.xoutlatch.xc9.sblb)
let sblb10 = v(xw.xoutlatch.xc10.sblb)
let sblb11 = v(xw.xoutlatch.xc11.sblb)
let sblb12 = v(xw.xoutlatch.xc12.sblb)
let sblb13 = v(xw.xoutlatch.xc13.sblb)
let sblb14 = v(xw.xoutlatch.xc14.sblb)
let sblb15 = v(xw.xoutlatch.xc15.sblb)
let pdone = v(xw.pdone)
let re = v(xw.re)
set wr_singlescale
set wr_vecnames
wrdata read.dat rr ra ready pdone re q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 bl0 blb0 sbl0 sblb0 bl1 blb1 sbl1 sblb1 bl2 blb2 sbl2 sblb2 bl3 blb3 sbl3 sblb3 bl4 blb4 sbl4 sblb4 bl5 blb5 sbl5 sblb5 bl6 blb6 sbl6 sblb6 bl7 blb7 sbl7 sblb7 bl8 blb8 sbl8 sblb8 bl9 blb9 sbl9 sblb9 bl10 blb10 sbl10 sblb10 bl11 blb11 sbl11 sblb11 bl12 blb12 sbl12 sblb12 bl13 blb13 sbl13 sblb13 bl14 blb14 sbl14 sblb14 bl15 blb15 sbl15 sblb15
rusage time
.endc
