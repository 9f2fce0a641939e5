* write energy by block and phase
.include build/energy/netlist.sp
.include benches/harness.sp
.include build/programs/energy/preload.sp

* as the write bench (benches/write.sp)
* klu: the sparse solver for the whole macro's 10,900 equations; the same time points
* and iterations, and a third to 40 % less CPU, as factoring took a third of the time (doc/design-notes.md)
.option klu method=gear reltol=1e-3 rshunt=1e12
.param tstop=2u
.csparam benchvdd={vdd}
.csparam benchstop={tstop}
.tran 0.1n {tstop} 0 5n

* handshake, phase edges, outputs and every block's supply current
.save v(rr) v(ra) v(wr) v(wa) v(ready) v(vdd) i(vdd) v(xw.vddp) v(xw.pren) v(xw.wlen) v(xw.we)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13)
+ v(q14) v(q15)
.include build/energy/save.sp

.control
set xtrtol=7
.include build/programs/energy/client.ctl
.include build/energy/dump.ctl
rusage all
.endc
.end
