* bitcell read static noise margin
.include cells/bitcell.sp

* read condition: wordline and both bitlines held at VDD
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell

* loop breakers: one instance, so that both halves carry the same mismatch draw. The
* control section closes one 1 mohm forcing path at a time and opens the other to 1 Tohm
vforce force 0 0
rforceq force xcell.q 1e-3
rforceqb force xcell.qb 1e12

* sweep from 0 to VDD in 1000 steps
.csparam supply={vdd}
.csparam sweepstep={vdd/1000}

.control
set wr_singlescale
set wr_vecnames

* sweep q and read qb: the half driven by q
dc vforce 0 $&supply $&sweepstep
wrdata snm_q.dat v(xcell.qb)

* sweep qb and read q: the half driven by qb
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforce 0 $&supply $&sweepstep
wrdata snm_qb.dat v(xcell.q)
rusage all
.endc
.end
