* far-end wordline sense

.subckt wlsense WLUP WLDN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* wordline up, high trip
* one input against a stack of four 1.5 um PMOS: a single 0.15 um NMOS trips at
* 0.51 to 0.60 VDD, where the pass gates are on; four NOR4 into a NAND4 give the OR of 16
* rows 0 to 3
XPU00 up_stack0a WL0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU01 up_stack0b WL1 up_stack0a VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU02 up_stack0c WL2 up_stack0b VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU03 up_bar0 WL3 up_stack0c VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU00 up_bar0 WL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU01 up_bar0 WL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU02 up_bar0 WL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU03 up_bar0 WL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rows 4 to 7
XPU10 up_stack1a WL4 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU11 up_stack1b WL5 up_stack1a VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU12 up_stack1c WL6 up_stack1b VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU13 up_bar1 WL7 up_stack1c VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU10 up_bar1 WL4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU11 up_bar1 WL5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU12 up_bar1 WL6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU13 up_bar1 WL7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rows 8 to 11
XPU20 up_stack2a WL8 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU21 up_stack2b WL9 up_stack2a VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU22 up_stack2c WL10 up_stack2b VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU23 up_bar2 WL11 up_stack2c VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU20 up_bar2 WL8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU21 up_bar2 WL9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU22 up_bar2 WL10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU23 up_bar2 WL11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* rows 12 to 15
XPU30 up_stack3a WL12 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU31 up_stack3b WL13 up_stack3a VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU32 up_stack3c WL14 up_stack3b VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU33 up_bar3 WL15 up_stack3c VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU30 up_bar3 WL12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU31 up_bar3 WL13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU32 up_bar3 WL14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNU33 up_bar3 WL15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* any group low
XPJ0 WLUP up_bar0 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPJ1 WLUP up_bar1 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPJ2 WLUP up_bar2 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPJ3 WLUP up_bar3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNJ0 WLUP up_bar0 up_join_c VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNJ1 up_join_c up_bar1 up_join_b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNJ2 up_join_b up_bar2 up_join_a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNJ3 up_join_a up_bar3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* every wordline down, low trip
* a 0.6 um NMOS against two 0.15 um PMOS in series trips at 0.40 to 0.53 VDD, below
* the pass-gate threshold at 0.75 V; NOR2 rather than NOR4 halves the load that the
* weak stack must lift when the wordline falls
* rows 0 and 1
XPD00 down_stack0 WL0 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD01 down0 WL1 down_stack0 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND00 down0 WL0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND01 down0 WL1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 2 and 3
XPD10 down_stack1 WL2 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD11 down1 WL3 down_stack1 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND10 down1 WL2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND11 down1 WL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 4 and 5
XPD20 down_stack2 WL4 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD21 down2 WL5 down_stack2 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND20 down2 WL4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND21 down2 WL5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 6 and 7
XPD30 down_stack3 WL6 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD31 down3 WL7 down_stack3 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND30 down3 WL6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND31 down3 WL7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 8 and 9
XPD40 down_stack4 WL8 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD41 down4 WL9 down_stack4 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND40 down4 WL8 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND41 down4 WL9 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 10 and 11
XPD50 down_stack5 WL10 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD51 down5 WL11 down_stack5 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND50 down5 WL10 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND51 down5 WL11 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 12 and 13
XPD60 down_stack6 WL12 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD61 down6 WL13 down_stack6 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND60 down6 WL12 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND61 down6 WL13 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 14 and 15
XPD70 down_stack7 WL14 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD71 down7 WL15 down_stack7 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND70 down7 WL14 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND71 down7 WL15 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 0 to 7 all low
XPK00 down_bar0 down0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK01 down_bar0 down1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK02 down_bar0 down2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK03 down_bar0 down3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK00 down_bar0 down0 down_join0c VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK01 down_join0c down1 down_join0b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK02 down_join0b down2 down_join0a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK03 down_join0a down3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* rows 8 to 15 all low
XPK10 down_bar1 down4 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK11 down_bar1 down5 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK12 down_bar1 down6 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK13 down_bar1 down7 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK10 down_bar1 down4 down_join1c VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK11 down_join1c down5 down_join1b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK12 down_join1b down6 down_join1a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK13 down_join1a down7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* both halves low
XPO0 wldn_stack down_bar0 VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPO1 WLDN down_bar1 wldn_stack VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNO0 WLDN down_bar0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNO1 WLDN down_bar1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends wlsense
