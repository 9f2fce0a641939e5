* precharge row

.subckt prerow PDONE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 PREN VDDP VSS

* precharge enable buffer at the column-0 end; the gate line keeps the PREN polarity
XNB0 precharge PREN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ fanout about 4
XPB0 precharge PREN VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB1 precharge_bar precharge VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fall starts the precharge: 48 gates, about 45 fF
XPB1 precharge_bar precharge VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* column 0
XPL0 BL0 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ restores 15 fF from VSS past 0.6 VDD in about 0.15 ns at tt
XPR0 BLB0 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE0 BL0 precharge_bar BLB0 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ equaliser, half a pull-up

* column 1
XPL1 BL1 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR1 BLB1 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE1 BL1 precharge_bar BLB1 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 2
XPL2 BL2 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR2 BLB2 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE2 BL2 precharge_bar BLB2 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 3
XPL3 BL3 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR3 BLB3 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE3 BL3 precharge_bar BLB3 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 4
XPL4 BL4 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR4 BLB4 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE4 BL4 precharge_bar BLB4 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 5
XPL5 BL5 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR5 BLB5 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE5 BL5 precharge_bar BLB5 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 6
XPL6 BL6 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR6 BLB6 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE6 BL6 precharge_bar BLB6 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 7
XPL7 BL7 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR7 BLB7 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE7 BL7 precharge_bar BLB7 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 8
XPL8 BL8 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR8 BLB8 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE8 BL8 precharge_bar BLB8 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 9
XPL9 BL9 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR9 BLB9 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE9 BL9 precharge_bar BLB9 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 10
XPL10 BL10 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR10 BLB10 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE10 BL10 precharge_bar BLB10 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 11
XPL11 BL11 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR11 BLB11 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE11 BL11 precharge_bar BLB11 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 12
XPL12 BL12 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR12 BLB12 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE12 BL12 precharge_bar BLB12 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 13
XPL13 BL13 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR13 BLB13 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE13 BL13 precharge_bar BLB13 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 14
XPL14 BL14 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR14 BLB14 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE14 BL14 precharge_bar BLB14 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* column 15
XPL15 BL15 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPR15 BLB15 precharge_bar VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPE15 BL15 precharge_bar BLB15 VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* precharge done: column 15, both bitlines above the trip
* two 1.5 um PMOS against a stack of minimum NMOS put the trip at 0.57 to 0.64 VDD at
* 1.08 V, above the output latch's (about 0.5 VDD). A longer NMOS would lower it at 0.75 V,
* because the minimum-length device has the higher threshold in this kit.
XPN0 done_bar BL15 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPN1 done_bar BLB15 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNN0 done_bar BL15 done_stack VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNN1 done_stack BLB15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNI0 PDONE done_bar VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPI0 PDONE done_bar VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends prerow
