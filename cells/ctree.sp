* completion trees

* Static trees of two- and three-input gates, no stack deeper than three, at half the
* widths first drawn: the tree gates were most of the detectors' load and 0.6 pJ of a write. Each column's
* detector outputs rise once in an access and fall once in the precharge, so the trees
* see monotonic inputs in each phase and need no C-elements: the controller's PQ holds
* the state between the two phases.

* two-input NAND
.subckt ctree_nand2 Y A B VDDP VSS
XP0 Y A VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XP1 Y B VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN0 Y A y1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ two in series
XN1 y1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends ctree_nand2

* three-input NAND
.subckt ctree_nand3 Y A B C VDDP VSS
XP0 Y A VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XP1 Y B VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XP2 Y C VDDP VDDP sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN0 Y A y1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ three in series
XN1 y1 B y2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN2 y2 C VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends ctree_nand3

* two-input NOR
.subckt ctree_nor2 Y A B VDDP VSS
XP0 Y A y1 VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ two in series
XP1 y1 B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN1 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ctree_nor2

* three-input NOR
.subckt ctree_nor3 Y A B C VDDP VSS
XP0 Y A y1 VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ three in series
XP1 y1 B y2 VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2 y2 C VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN1 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XN2 Y C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ctree_nor3

* inverter
.subckt ctree_inv Y A VDDP VSS
XP0 Y A VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN0 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends ctree_inv

* Sixteen inputs in three levels: pairs, then groups of three, three and two pairs, then
* one three-input gate. With NAND2, NOR3, NAND3 the output is the complement of the AND;
* with NOR2, NAND3, NOR3 the complement of the OR.
.subckt ctree_nand16 Y I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 VDDP VSS
XA0 a0 I0 I1 VDDP VSS ctree_nand2
XA1 a1 I2 I3 VDDP VSS ctree_nand2
XA2 a2 I4 I5 VDDP VSS ctree_nand2
XA3 a3 I6 I7 VDDP VSS ctree_nand2
XA4 a4 I8 I9 VDDP VSS ctree_nand2
XA5 a5 I10 I11 VDDP VSS ctree_nand2
XA6 a6 I12 I13 VDDP VSS ctree_nand2
XA7 a7 I14 I15 VDDP VSS ctree_nand2
XB0 b0 a0 a1 a2 VDDP VSS ctree_nor3
XB1 b1 a3 a4 a5 VDDP VSS ctree_nor3
XB2 b2 a6 a7 VDDP VSS ctree_nor2
XC0 Y b0 b1 b2 VDDP VSS ctree_nand3
* first level sits beside its columns; the second and third run across half the row
XCWB0 b0 VSS cparasitic c=3f $ 30 um of metal 2 at 0.1 fF/um
XCWB1 b1 VSS cparasitic c=3f
XCWB2 b2 VSS cparasitic c=3f
.ends ctree_nand16

.subckt ctree_nor16 Y I0 I1 I2 I3 I4 I5 I6 I7 I8 I9 I10 I11 I12 I13 I14 I15 VDDP VSS
XA0 a0 I0 I1 VDDP VSS ctree_nor2
XA1 a1 I2 I3 VDDP VSS ctree_nor2
XA2 a2 I4 I5 VDDP VSS ctree_nor2
XA3 a3 I6 I7 VDDP VSS ctree_nor2
XA4 a4 I8 I9 VDDP VSS ctree_nor2
XA5 a5 I10 I11 VDDP VSS ctree_nor2
XA6 a6 I12 I13 VDDP VSS ctree_nor2
XA7 a7 I14 I15 VDDP VSS ctree_nor2
XB0 b0 a0 a1 a2 VDDP VSS ctree_nand3
XB1 b1 a3 a4 a5 VDDP VSS ctree_nand3
XB2 b2 a6 a7 VDDP VSS ctree_nand2
XC0 Y b0 b1 b2 VDDP VSS ctree_nor3
XCWB0 b0 VSS cparasitic c=3f $ 30 um of metal 2 at 0.1 fF/um
XCWB1 b1 VSS cparasitic c=3f
XCWB2 b2 VSS cparasitic c=3f
.ends ctree_nor16

.subckt ctree ALLB QUIET WOK WBADB RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15
+ BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15 VDDP VSS

* every column resolved: ALLB low
XALL ALLB RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDDP VSS ctree_nand16

* no column resolved: NONE high
XNONE none RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDDP VSS ctree_nor16

* every column on its D side: WOK high
XGOOD wokb GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15 VDDP VSS ctree_nand16
XWOK WOK wokb VDDP VSS ctree_inv

* some column on its other side: WBADB low
XBAD WBADB BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15 VDDP VSS ctree_nor16

* array quiet: nothing resolved, neither tree of the write compare up
XQB quietb none wokb WBADB VDDP VSS ctree_nand3
XQ QUIET quietb VDDP VSS ctree_inv


* outputs run to the controller at the column-0 end
XCWALLB ALLB VSS cparasitic c=3f $ 30 um of metal 2 at 0.1 fF/um
XCWQUIET QUIET VSS cparasitic c=3f
XCWWOK WOK VSS cparasitic c=3f
XCWWBADB WBADB VSS cparasitic c=3f

.ends ctree
