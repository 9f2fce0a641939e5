* bitcell

.subckt bitcell BL BLB WL VDD VSS

* pass gates
* 0.40 um: at 0.30 um a 1 ns wordline pulse at ss 0.75 V 0 C wrote with only 97 mV
* of wordline to spare
XNA0 BL WL q VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNA1 BLB WL qb VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* pull-downs
* 1.5 x pass gate for read stability
XND0 q qb VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND1 qb q VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* pull-ups
* narrow and long so the pass gate wins a write at 0.75 V (4.5 uA against 18 uA at sf)
XPU0 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPU1 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends bitcell
