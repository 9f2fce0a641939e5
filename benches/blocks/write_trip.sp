* bitcell write trip
.include cells/bitcell.sp
.include cells/wdriver.sp

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* data and write enable, 1 kohm source, 100 ps edges
vdlow d_low_s 0 0
rdlow d_low_s d_low 1k
vdhigh d_high_s 0 {vdd}
rdhigh d_high_s d_high 1k
vwe we_s 0 pwl(0 0 1n 0 1.1n {vdd})
rwe we_s we 1k

* wordline pulse, 1 ns flat top at a trial level set by the search below
vwl wl_s 0 pulse(0 {vdd} 2.5n 100p 100p 1n 100n)
rwl wl_s wl 1k

* column 0 writes 0 over a 1, column 1 writes 1 over a 0
xc0 bl0 blb0 wl vdd 0 bitcell
xc1 bl1 blb1 wl vdd 0 bitcell
xdriver bl0 bl1 bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare bl_spare blb0 blb1 blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare blb_spare d_low d_high d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low d_low we vddp 0 wdriver

* bitline loads: the array's wire, 28.8 um at 0.25 fF/um
XCWbl0 bl0 0 cparasitic c=7.2f
XCWblb0 blb0 0 cparasitic c=7.2f
XCWbl1 bl1 0 cparasitic c=7.2f
XCWblb1 blb1 0 cparasitic c=7.2f
XCWspare bl_spare 0 cparasitic c=100f
XCWspareb blb_spare 0 cparasitic c=100f

.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl_spare)={vdd} v(blb_spare)={vdd}
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.option method=gear reltol=1e-4
.save v(wl) v(vdd) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb)
.tran 20p 8n uic

* search the least wordline level whose 1 ns pulse still flips both cells; the margin is the
* supply minus that level. The undriven bitlines float from their precharged level, as in
* a write
.control
op
let supply = v(vdd)
set supply = "$&supply"
set high = "$&supply"
let low = 0.4 * supply
set low = "$&low"
set level = "$&supply"
* the first try is a full-supply pulse; a cell that it does not write has no margin to give
set written = 0
repeat 9
  alter @vwl[pulse] = [ 0 $level 2.5n 100p 100p 1n 100n ]
  run
  let last = length(v(wl)) - 1
  let flipped = ((v(xc0.qb)[last] - v(xc0.q)[last]) gt 0.5 * $supply) and ((v(xc1.q)[last] - v(xc1.qb)[last]) gt 0.5 * $supply)
  if flipped
    set high = "$level"
    set written = 1
  else
    set low = "$level"
  end
  let level = ($low + $high) / 2
  set level = "$&level"
end
if $written = 0
  echo "write_trip: a full-supply wordline pulse does not write the cell; no figure"
  quit 1
end
let margin = ($supply - $high) * 1000
let least = $high * 1000
echo "least_wordline_mv = $&least"
echo "write_margin_mv = $&margin"
.endc
.end
