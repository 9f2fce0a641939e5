* output latch column energy
.include cells/outlatch.sp
.include cells/ctree.sp

* supplies: the column's own, and one for its loads
VDDP vddp 0 {vdd}
VLOAD vload 0 {vdd}

* write: BL, the D side, falls fast at 1 ns and rises at 4 ns, then falls over 1.5 ns at
* 7 ns (a read-back) and rises at 11 ns, with BLB precharged and RE low
* reads: INIT clears the latch, then RE opens it while BLB falls (a 1) from 15 ns and
* while BL falls (a 0) from 21 ns, each over 1.5 ns; RE closes 1.5 ns after each bitline
* reaches 0 V
VBL bl 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 4n 0 4.1n {vdd} 7n {vdd} 8.5n 0 11n 0 11.15n {vdd}
+ 21n {vdd} 22.5n 0 24.5n 0 24.65n {vdd})
VBLB blb 0 pwl(0 {vdd} 15n {vdd} 16.5n 0 18.5n 0 18.65n {vdd})
VD d 0 0
VRE re 0 pwl(0 0 14n 0 14.1n {vdd} 18n {vdd} 18.1n 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0)
VINIT init 0 pwl(0 0 12n 0 12.1n {vdd} 13n {vdd} 13.1n 0)
XCOL qi rd good bad bl blb d re init vddp 0 outlatch_column

* loads: the first gates of the trees and the isolation gate, on their own supply
XLGOOD ygood good highgood vload 0 ctree_nand2
XLALL yall rd highall vload 0 ctree_nand2
XLNONE ynone rd lownone vload 0 ctree_nor2
XLBAD ybad bad lowbad vload 0 ctree_nor2
VHIGHGOOD highgood 0 {vdd}
VHIGHALL highall 0 {vdd}
VLOWNONE lownone 0 0
VLOWBAD lowbad 0 0
XPISO qb qi vload vload sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNISO qb qi 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

.option method=gear reltol=1e-4
.tran 2p 27n

.control
run

* energy from the column's supply for each bitline edge, and the charge BL gives the column
let half = v(vddp)[0]/2
let supply = -i(vddp)
let input = -i(vbl)
meas tran fall_charge integ supply from=0.9n to=3.9n
meas tran rise_charge integ supply from=3.9n to=6.9n
meas tran slow_charge integ supply from=6.9n to=10.9n
meas tran bl_charge integ input from=3.9n to=6.9n
meas tran good_delay trig v(bl) val=$&half fall=1 targ v(good) val=$&half rise=1
meas tran rd_delay trig v(bl) val=$&half fall=1 targ v(rd) val=$&half rise=1
meas tran good_delay_slow trig v(bl) val=$&half fall=2 targ v(good) val=$&half rise=2

* reads: the latch cleared by INIT, set by BLB and cleared by BL, and what it holds
meas tran cleared find v(qi) at=13.5n
meas tran set_delay trig v(blb) val=$&half fall=1 td=14n targ v(qi) val=$&half rise=1 td=14n
meas tran held_one find v(qi) at=20n
meas tran clear_delay trig v(bl) val=$&half fall=1 td=20n targ v(qi) val=$&half fall=1 td=20n
meas tran held_zero find v(qi) at=26.5n
if length(fall_charge) = 1 & length(rise_charge) = 1 & length(slow_charge) = 1 & length(bl_charge) = 1 & length(good_delay) = 1 & length(rd_delay) = 1 & length(good_delay_slow) = 1 & length(cleared) = 1 & length(set_delay) = 1 & length(held_one) = 1 & length(clear_delay) = 1 & length(held_zero) = 1
  let fall_fj = 1e15*v(vddp)[0]*fall_charge
  let rise_fj = 1e15*v(vddp)[0]*rise_charge
  let slow_fj = 1e15*v(vddp)[0]*slow_charge
  let bl_ff = 1e15*bl_charge/v(vddp)[0]
  let good_ps = 1e12*good_delay
  let rd_ps = 1e12*rd_delay
  let slow_ps = 1e12*good_delay_slow
  echo "e_fall_fj = $&fall_fj"
  echo "e_rise_fj = $&rise_fj"
  echo "e_fall_slow_fj = $&slow_fj"
  echo "c_bl_ff = $&bl_ff"
  echo "t_good_ps = $&good_ps"
  echo "t_rd_ps = $&rd_ps"
  echo "t_good_slow_ps = $&slow_ps"
  let set_ps = 1e12*set_delay
  let clear_ps = 1e12*clear_delay
  let cleared_v = cleared/v(vddp)[0]
  let one_v = held_one/v(vddp)[0]
  let zero_v = held_zero/v(vddp)[0]
  echo "t_set_ps = $&set_ps"
  echo "t_clear_ps = $&clear_ps"
  echo "qi_init_vdd = $&cleared_v"
  echo "qi_one_vdd = $&one_v"
  echo "qi_zero_vdd = $&zero_v"
else
  echo "outlatch_column: a measurement failed"
  quit 1
end
.endc
.end
