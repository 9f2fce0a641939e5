* write: write time, energy and the directed words
.include cells/wattsi.sp
.include benches/harness.sp

* two words that flip all 16 bits, at both ends of the decoder, each read back
* (benches/program.tcl); the DR-1 directed words run in benches/directed.sp
.include build/programs/write/preload.sp

* rshunt: 1 pS from every node to ground gives floating nodes (internal nodes of off
* stacks, cold) a path; at most about 10 nA in all, on the safe side for the power-down
* current (doc/design-notes.md)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=3u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
* steps of at most 0.1 ns: at 0.25 ns, as the other benches step, a Newton iteration of
* the write's read-back or return precharge diverged in three runs until the transistor
* model gave NaN, and each ran through at 0.1 ns; it costs 29 % more iterations at tt
* (doc/design-notes.md, "The NaN follows a diverging Newton iteration")
.tran 0.1n {tstop} 0 0.1n
.save v(clk) v(pd) v(ready) v(rr) v(ra) v(wr) v(wa) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8)
+ v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) v(vdd) v(xw.wl0) v(xw.wl1) v(xw.wl2)
+ v(xw.wl3) v(xw.wl4) v(xw.wl5) v(xw.wl6) v(xw.wl7) v(xw.wl15) v(xw.xcore.xprerow_precharge_bar) v(xw.xwdriver.write)

.control
set xtrtol=7
.include build/programs/write/client.ctl
let wl0 = v(xw.wl0)
let wl1 = v(xw.wl1)
let wl2 = v(xw.wl2)
let wl3 = v(xw.wl3)
let wl4 = v(xw.wl4)
let wl5 = v(xw.wl5)
let wl6 = v(xw.wl6)
let wl7 = v(xw.wl7)
let wl15 = v(xw.wl15)
let ivdd = i(vdd)
let vdd = v(vdd)
let pre15 = v(xw.xcore.xprerow_precharge_bar)
let we0 = v(xw.xwdriver.write)
set wr_singlescale
set wr_vecnames
wrdata write.dat rr ra wr wa ready vdd ivdd pre15 we0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl15
rusage time
.endc
