* controller handshake sequences
.include cells/celem.sp
.include cells/ctrl.sp
.include cells/ctree.sp
.include cells/outlatch.sp

.param icell=40u idrv=300u gpre=0.2m sharp=0.02
.func on(x) {1/(1+exp(-(x)/sharp))}

* supply
VDDP vddp 0 {vdd}

* INIT: held for the first 3 ns
VINIT inits 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
RINIT inits init 1k

* client: each request is set by a short trigger and cleared by its acknowledge
* read at 5 ns (cell holds 1), write 0 at 30 ns, write 1 at 60 ns (first attempt fails),
* read at 95 ns; D changes 5 ns before each write. Below 1 V every time is five times
* longer: a write with its retry takes 89 ns at ss 0.75 V, and D must hold until WA falls.
.param pace={vdd < 1 ? 5 : 1}
.csparam pace={pace}
VTRR trr 0 PWL(0 0 {pace*5n} 0 {pace*5n+50p} {vdd} {pace*5n+500p} {vdd} {pace*5n+550p} 0
+ {pace*95n} 0 {pace*95n+50p} {vdd} {pace*95n+500p} {vdd} {pace*95n+550p} 0)
VTWR twr 0 PWL(0 0 {pace*30n} 0 {pace*30n+50p} {vdd} {pace*30n+500p} {vdd} {pace*30n+550p} 0
+ {pace*60n} 0 {pace*60n+50p} {vdd} {pace*60n+500p} {vdd} {pace*60n+550p} 0)
CRQ rrq 0 10f
BRQ 0 rrq I={0.1m*on(v(trr)-vdd/2)*(vdd-v(rrq)) - 0.1m*on(v(ra)-vdd/2)*v(rrq)}
CWQ wrq 0 10f
BWQ 0 wrq I={0.1m*on(v(twr)-vdd/2)*(vdd-v(wrq)) - 0.1m*on(v(wa)-vdd/2)*v(wrq)}
BRR rrs 0 V={vdd*on(v(rrq)-vdd/2)}
RRR rrs rr 1k
BWR wrs 0 V={vdd*on(v(wrq)-vdd/2)}
RWR wrs wr 1k
VD ds 0 PWL(0 {vdd} {pace*25n} {vdd} {pace*25n+100p} 0 {pace*55n} 0 {pace*55n+100p} {vdd})
RDATA ds d 1k

* wordline: decoder and row as two RC sections; column 15 is the far end
BWL wls 0 V={vdd*on(v(wlen)-vdd/2)}
RWL1 wls wla 1k
CWL1 wla 0 30f
RWL2 wla wlb 1k
CWL2 wlb 0 30f

* far-end wordline sense
BUP ups 0 V={vdd*on(v(wlb)-0.7*vdd)}
RUP ups wlup 2k
CUP wlup 0 2f
BDN dns 0 V={vdd*on(0.3*vdd-v(wlb))}
RDN dns wldn 2k
CDN wldn 0 2f

* bitline pair of column 0: precharge, cell on the side of its 0, driver on the D side
XCBL bl0 0 cparasitic c=40f
XCBLB blb0 0 cparasitic c=40f
BBL 0 bl0 I={gpre*on(vdd/2-v(pren))*(vdd-v(bl0)) - icell*on(v(wla)-vdd/2)*(1-on(v(cell)-vdd/2))*tanh(v(bl0)/0.1) - idrv*on(v(we)-vdd/2)*(1-on(v(d)-vdd/2))*tanh(v(bl0)/0.1)}
BBLB 0 blb0 I={gpre*on(vdd/2-v(pren))*(vdd-v(blb0)) - icell*on(v(wla)-vdd/2)*on(v(cell)-vdd/2)*tanh(v(blb0)/0.1) - idrv*on(v(we)-vdd/2)*on(v(d)-vdd/2)*tanh(v(blb0)/0.1)}

* the cell flips to D once its driven bitline is low, except on the second write attempt
CCNT cnt 0 1p
BCNT 0 cnt I={1p*max(ddt(v(we)),0)/vdd}
CCELL cell 0 1f
BCELL 0 cell I={0.1m*on(v(wla)-vdd/2)*on(v(we)-vdd/2)*on(0.3*vdd-((1-on(v(d)-vdd/2))*v(bl0)+on(v(d)-vdd/2)*v(blb0)))*(1-on(v(cnt)-1.5)*(1-on(v(cnt)-2.5)))*(vdd*on(v(d)-vdd/2)-v(cell)) + 1u*(vdd*on(v(cell)-vdd/2)-v(cell))}

* PDONE: the one column stands for column 15 here
BPD pds 0 V={vdd*on(v(bl0)-0.6*vdd)*on(v(blb0)-0.6*vdd)}
RPD pds pdone 2k
CPD pdone 0 2f

* blocks under test
XCTRL pren wlen we re ra wa rr wr pdone allb quiet wok wbadb wlup wldn init vddp 0 ctrl
XCOL qi0 rd0 good0 bad0 bl0 blb0 d re init vddp 0 outlatch_column
XTREE allb quiet wok wbadb rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ good0 good1 good2 good3 good4 good5 good6 good7 good8 good9 good10 good11 good12 good13 good14 good15
+ bad0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddp 0 ctree

* columns 1 to 15: RC-delayed copies of column 0, always good in a write; the copies
* hang on a buffer so that column 0's RD carries only its own load
BCOPY copy 0 V={v(rd0)}
RRD1 copy rd1 1k
RRD2 copy rd2 2k
RRD3 copy rd3 3k
RRD4 copy rd4 4k
RRD5 copy rd5 5k
RRD6 copy rd6 6k
RRD7 copy rd7 7k
RRD8 copy rd8 8k
RRD9 copy rd9 9k
RRD10 copy rd10 10k
RRD11 copy rd11 11k
RRD12 copy rd12 12k
RRD13 copy rd13 13k
RRD14 copy rd14 14k
RRD15 copy rd15 15k
RGD1 copy good1 1k
RGD2 copy good2 2k
RGD3 copy good3 3k
RGD4 copy good4 4k
RGD5 copy good5 5k
RGD6 copy good6 6k
RGD7 copy good7 7k
RGD8 copy good8 8k
RGD9 copy good9 9k
RGD10 copy good10 10k
RGD11 copy good11 11k
RGD12 copy good12 12k
RGD13 copy good13 13k
RGD14 copy good14 14k
RGD15 copy good15 15k

* loads: precharge buffer, 16 row gates, write driver buffer, 15 more latch enables, isolation gates
XLPREN pren 0 cparasitic c=10f
XLWLEN wlen 0 cparasitic c=30f
XLWE we 0 cparasitic c=15f
XLRE re 0 cparasitic c=15f
XLRA ra 0 cparasitic c=3f
XLWA wa 0 cparasitic c=3f
XLQI qi0 0 cparasitic c=2f

.ic v(rrq)=0 v(wrq)=0 v(cnt)=0 v(cell)={vdd}
.save v(vddp) v(rr) v(wr) v(ra) v(wa) v(we) v(pren) v(wla) v(qi0) v(blb0) v(cell)
.tran 50p {pace*115n}

.control
run
let half = v(vddp)[0]/2
let failed = 0

* edges of the four handshakes
let t_rr1 = -1
let t_ra1 = -1
let t_ra1_fall = -1
let t_wr1 = -1
let t_wa1 = -1
let t_wa1_fall = -1
let t_wr2 = -1
let t_wa2 = -1
let t_wa2_fall = -1
let t_rr2 = -1
let t_ra2 = -1
meas tran t_rr1 when v(rr)=$&half rise=1
meas tran t_ra1 when v(ra)=$&half rise=1
meas tran t_ra1_fall when v(ra)=$&half fall=1
meas tran t_wr1 when v(wr)=$&half rise=1
meas tran t_wa1 when v(wa)=$&half rise=1
meas tran t_wa1_fall when v(wa)=$&half fall=1
meas tran t_wr2 when v(wr)=$&half rise=2
meas tran t_wa2 when v(wa)=$&half rise=2
meas tran t_wa2_fall when v(wa)=$&half fall=2
meas tran t_rr2 when v(rr)=$&half rise=2
meas tran t_ra2 when v(ra)=$&half rise=2
if t_rr1 < 0 | t_ra1 < 0 | t_ra1_fall < 0 | t_wr1 < 0 | t_wa1 < 0 | t_wa1_fall < 0
  let failed = 1
end
if t_wr2 < 0 | t_wa2 < 0 | t_wa2_fall < 0 | t_rr2 < 0 | t_ra2 < 0
  let failed = 1
end

* the client's schedule: each handshake closed before D changes or the next request
if t_ra1_fall > pace*25e-9 | t_wa1_fall > pace*55e-9 | t_wa2_fall > pace*95e-9
  echo "ctrl_tt: a handshake outlasted its slot in the client's schedule"
  let failed = 1
end

* write attempts in the second write: rising edges of WE between WR+ and WA+
let attempts = 0
let k = 1
while k <= 8
  let t_we = -1
  meas tran t_we when v(we)=$&half rise=$&k
  if t_we > t_wr2 & t_we < t_wa2
    let attempts = attempts + 1
  end
  let k = k + 1
end

* data: latch output at each RA+, cell after each write, falling bitline at the first RA+
let q_read1 = -1e6
let q_read2 = -1e6
let cell_write0 = -1e6
let cell_write1 = -1e6
let bl_ra = -1e6
meas tran q_read1 find v(qi0) at=$&t_ra1
meas tran q_read2 find v(qi0) at=$&t_ra2
meas tran cell_write0 find v(cell) at=$&t_wa1
meas tran cell_write1 find v(cell) at=$&t_wa2
meas tran bl_ra find v(blb0) at=$&t_ra1

* precharge on while the wordline is above half supply
let overlap = (v(pren) lt half) * (v(wla) gt half)
let overlap_max = -1
meas tran overlap_max max overlap

if failed = 0 & attempts > 0 & q_read1 > -1e5 & q_read2 > -1e5 & cell_write0 > -1e5 & cell_write1 > -1e5 & bl_ra > -1e5 & overlap_max >= 0
  let t_read_ns = 1e9*(t_ra1 - t_rr1)
  let t_read2_ns = 1e9*(t_ra2 - t_rr2)
  let t_write_ns = 1e9*(t_wa1 - t_wr1)
  let t_write_retry_ns = 1e9*(t_wa2 - t_wr2)
  let t_read_cycle_ns = 1e9*(t_ra1_fall - t_rr1)
  let t_write_cycle_ns = 1e9*(t_wa1_fall - t_wr1)
  let retries = attempts - 1
  let read1 = q_read1 gt half
  let read2 = q_read2 gt half
  let write0 = cell_write0 gt half
  let write1 = cell_write1 gt half
  let bl_at_ra_mv = 1000*bl_ra
  echo "t_read_ns = $&t_read_ns"
  echo "t_read2_ns = $&t_read2_ns"
  echo "t_write_ns = $&t_write_ns"
  echo "t_write_retry_ns = $&t_write_retry_ns"
  echo "t_read_cycle_ns = $&t_read_cycle_ns"
  echo "t_write_cycle_ns = $&t_write_cycle_ns"
  echo "retries = $&retries"
  echo "read1_bit = $&read1"
  echo "read2_bit = $&read2"
  echo "write0_cell = $&write0"
  echo "write1_cell = $&write1"
  echo "bl_at_ra_mv = $&bl_at_ra_mv"
  echo "precharge_wordline_overlap = $&overlap_max"
else
  echo "ctrl_tt: a handshake did not complete"
  quit 1
end
.endc
.end
