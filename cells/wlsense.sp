* far-end wordline sense

.subckt wlsense WLUP WLDN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS

* wordline up, high trip
* NOR2 per row pair: two 1.5 um PMOS in series against one 0.30 um NMOS hold the
* 2.5 : 1 ratio of the former four-high NOR4 (0.15 um NMOS), so the trip stays at 0.50 to
* 0.60 VDD, where the pass gates are on, with twice its pull-down
XPU00 up_stack0 WL0 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU01 up_bar0 WL1 up_stack0 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU00 up_bar0 WL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU01 up_bar0 WL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU10 up_stack1 WL2 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU11 up_bar1 WL3 up_stack1 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU10 up_bar1 WL2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU11 up_bar1 WL3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU20 up_stack2 WL4 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU21 up_bar2 WL5 up_stack2 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU20 up_bar2 WL4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU21 up_bar2 WL5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU30 up_stack3 WL6 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU31 up_bar3 WL7 up_stack3 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU30 up_bar3 WL6 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU31 up_bar3 WL7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU40 up_stack4 WL8 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU41 up_bar4 WL9 up_stack4 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU40 up_bar4 WL8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU41 up_bar4 WL9 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU50 up_stack5 WL10 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU51 up_bar5 WL11 up_stack5 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU50 up_bar5 WL10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU51 up_bar5 WL11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU60 up_stack6 WL12 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU61 up_bar6 WL13 up_stack6 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU60 up_bar6 WL12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU61 up_bar6 WL13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPU70 up_stack7 WL14 VDDP VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPU71 up_bar7 WL15 up_stack7 VDDP sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNU70 up_bar7 WL14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNU71 up_bar7 WL15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* some pair up, in three groups
* NAND3, NAND3, NAND2: the output rises through one PMOS as a wordline rises; the stack of
* 0.9 um NMOS brings it down as the wordline falls
XPG00 up_any0 up_bar0 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG01 up_any0 up_bar1 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG02 up_any0 up_bar2 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNG00 up_any0 up_bar0 up_group0b VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNG01 up_group0b up_bar1 up_group0a VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNG02 up_group0a up_bar2 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPG10 up_any1 up_bar3 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG11 up_any1 up_bar4 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG12 up_any1 up_bar5 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNG10 up_any1 up_bar3 up_group1b VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNG11 up_group1b up_bar4 up_group1a VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XNG12 up_group1a up_bar5 VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XPG20 up_any2 up_bar6 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPG21 up_any2 up_bar7 VDDP VDDP sg13_lv_pmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNG20 up_any2 up_bar6 up_group2a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNG21 up_group2a up_bar7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* no group up
* NOR3: one 0.8 um NMOS pulls it down as a wordline rises; three 1.8 um PMOS in series
* restore it about as fast
XPN0 up_none_a up_any0 VDDP VDDP sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XPN1 up_none_b up_any1 up_none_a VDDP sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XPN2 up_none up_any2 up_none_b VDDP sg13_lv_pmos w=1.80u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XNN0 up_none up_any0 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNN1 up_none up_any1 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNN2 up_none up_any2 VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* WLUP driver
* the controller's inputs and about 75 um of wire back to the column-0 side, 20 fF; from
* 1.6/0.8 um, 2.4/1.2 um took 0.12 ns off WLUP's rise at ss 0.75 V
XPW WLUP up_none VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.08u ps=5.08u
XNW WLUP up_none VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* every wordline down, low trip
* NOR2 per row pair: a 0.6 um NMOS against two 0.15 um PMOS in series trips at 0.40 to
* 0.52 VDD, below the pass-gate threshold at 0.75 V
XPD00 down_stack0 WL0 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD01 down0 WL1 down_stack0 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND00 down0 WL0 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND01 down0 WL1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD10 down_stack1 WL2 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD11 down1 WL3 down_stack1 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND10 down1 WL2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND11 down1 WL3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD20 down_stack2 WL4 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD21 down2 WL5 down_stack2 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND20 down2 WL4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND21 down2 WL5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD30 down_stack3 WL6 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD31 down3 WL7 down_stack3 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND30 down3 WL6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND31 down3 WL7 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD40 down_stack4 WL8 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD41 down4 WL9 down_stack4 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND40 down4 WL8 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND41 down4 WL9 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD50 down_stack5 WL10 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD51 down5 WL11 down_stack5 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND50 down5 WL10 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND51 down5 WL11 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD60 down_stack6 WL12 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD61 down6 WL13 down_stack6 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND60 down6 WL12 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND61 down6 WL13 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPD70 down_stack7 WL14 VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPD71 down7 WL15 down_stack7 VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XND70 down7 WL14 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XND71 down7 WL15 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* every pair down, in three groups
* NAND3, NAND3, NAND2: small gates, since the weak stacks above must lift them as the
* wordline falls; 0.6 um NMOS in series then pull the output down
XPK00 down_bar0 down0 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK01 down_bar0 down1 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK02 down_bar0 down2 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK00 down_bar0 down0 down_group0b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK01 down_group0b down1 down_group0a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK02 down_group0a down2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPK10 down_bar1 down3 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK11 down_bar1 down4 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK12 down_bar1 down5 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK10 down_bar1 down3 down_group1b VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK11 down_group1b down4 down_group1a VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNK12 down_group1a down5 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPK20 down_bar2 down6 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPK21 down_bar2 down7 VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNK20 down_bar2 down6 down_group2a VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNK21 down_group2a down7 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* all three groups down
* NOR3 driving WLDN: three 2.4 um PMOS in series for the 20 fF of controller inputs and wire
XPO0 wldn_stack0 down_bar0 VDDP VDDP sg13_lv_pmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.08u ps=5.08u
XPO1 wldn_stack1 down_bar1 wldn_stack0 VDDP sg13_lv_pmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.08u ps=5.08u
XPO2 WLDN down_bar2 wldn_stack1 VDDP sg13_lv_pmos w=2.40u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.08u ps=5.08u
XNO0 WLDN down_bar0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNO1 WLDN down_bar1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNO2 WLDN down_bar2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

.ends wlsense
