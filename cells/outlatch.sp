* output latches and read detectors

* one column
.subckt outlatch_column QI RD GOOD BAD BL BLB D RE INIT VDDP VSS

* sense both bitlines at the latch trip Vt, about 0.54 VDD at tt
XPSA sbl BL VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ four times the pull-down lifts the trip above mid-rail
XNSA sbl BL VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ short, for a high threshold that keeps Vt up at 0.75 V
XPSB sblb BLB VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNSB sblb BLB VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* latch: BLB low sets QI, BL low clears it, while RE is high
XPLA QI qb VDDP VDDP sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, so the stacks below override it
XNLA QI qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the pull-up's width: the flipped latch settles at once
XPLB qb QI VDDP VDDP sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNLB qb QI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNSET qb sblb x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ with the foot, flips the latch in 1.7 ns at ss 0.75 V
XNCLR QI sbl x VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNEN x RE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ shared by set and clear, of which one conducts
XNINIT QI INIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the weak pull-up

* detect a bitline below Vr, about 0.35 VDD at tt, and restore the level
XPDA lbl BL VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up lowers the trip
XNDA lbl BL VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ long, for a low threshold that keeps Vr near 0.4 VDD at 0.75 V
XPDB lblb BLB VDDP VDDP sg13_lv_pmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNDB lblb BLB VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPHA hbl lbl VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ light load for the weak first stage
XNHA hbl lbl VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pulls goodb down through the pass gates
XPHB hblb lblb VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHB hblb lblb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* select by D: GOOD is the D side, BAD the other side; goodb and badb are active low
XPDI db D VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ D holds still through an access
XNDI db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNG1 goodb D hblb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ least width: the pass gates' diffusion is charged at every precharge
XPG1 goodb db hblb VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XNG0 goodb db hbl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPG0 goodb D hbl VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XNB1 badb D hbl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPB1 badb db hbl VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XNB0 badb db hblb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPB0 badb D hblb VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* drive the trees
XPGO GOOD goodb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ a tree input and the wire, about 4 fF, in 0.2 ns at tt
XNGO GOOD goodb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XPBO BAD badb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBO BAD badb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u

* RD is GOOD or BAD, taken from the same nodes, so the trees see one resolution
XPR1 RD goodb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ two tree inputs and the wire, about 6 fF
XPR2 RD badb VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNR1 RD goodb r1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two in series
XNR2 r1 badb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCWRD RD VSS cparasitic c=2f $ 20 um average run to the tree at 0.1 fF/um
XCWGOOD GOOD VSS cparasitic c=2f
XCWBAD BAD VSS cparasitic c=2f
.ends outlatch_column

.subckt outlatch QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15
+ BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RE INIT VDDP VSS
XCWRE RE VSS cparasitic c=5f $ 50 um across the columns at 0.1 fF/um
XCWINIT INIT VSS cparasitic c=5f
XC0 QI0 RD0 GOOD0 BAD0 BL0 BLB0 D0 RE INIT VDDP VSS outlatch_column
XC1 QI1 RD1 GOOD1 BAD1 BL1 BLB1 D1 RE INIT VDDP VSS outlatch_column
XC2 QI2 RD2 GOOD2 BAD2 BL2 BLB2 D2 RE INIT VDDP VSS outlatch_column
XC3 QI3 RD3 GOOD3 BAD3 BL3 BLB3 D3 RE INIT VDDP VSS outlatch_column
XC4 QI4 RD4 GOOD4 BAD4 BL4 BLB4 D4 RE INIT VDDP VSS outlatch_column
XC5 QI5 RD5 GOOD5 BAD5 BL5 BLB5 D5 RE INIT VDDP VSS outlatch_column
XC6 QI6 RD6 GOOD6 BAD6 BL6 BLB6 D6 RE INIT VDDP VSS outlatch_column
XC7 QI7 RD7 GOOD7 BAD7 BL7 BLB7 D7 RE INIT VDDP VSS outlatch_column
XC8 QI8 RD8 GOOD8 BAD8 BL8 BLB8 D8 RE INIT VDDP VSS outlatch_column
XC9 QI9 RD9 GOOD9 BAD9 BL9 BLB9 D9 RE INIT VDDP VSS outlatch_column
XC10 QI10 RD10 GOOD10 BAD10 BL10 BLB10 D10 RE INIT VDDP VSS outlatch_column
XC11 QI11 RD11 GOOD11 BAD11 BL11 BLB11 D11 RE INIT VDDP VSS outlatch_column
XC12 QI12 RD12 GOOD12 BAD12 BL12 BLB12 D12 RE INIT VDDP VSS outlatch_column
XC13 QI13 RD13 GOOD13 BAD13 BL13 BLB13 D13 RE INIT VDDP VSS outlatch_column
XC14 QI14 RD14 GOOD14 BAD14 BL14 BLB14 D14 RE INIT VDDP VSS outlatch_column
XC15 QI15 RD15 GOOD15 BAD15 BL15 BLB15 D15 RE INIT VDDP VSS outlatch_column
.ends outlatch
