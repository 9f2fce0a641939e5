* completion tree

.include celem.sp

* four-input NAND, stack of four
.subckt ctree_nand4 Y A B C D VDDP VSS
XP0 Y A VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XP1 Y B VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XP2 Y C VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XP3 Y D VDDP VDDP sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN0 Y A y1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN1 y1 B y2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN2 y2 C y3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN3 y3 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends ctree_nand4

* four-input NOR, stack of four
.subckt ctree_nor4 Y A B C D VDDP VSS
XP0 Y A y1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP1 y1 B y2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP2 y2 C y3 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP3 y3 D VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XN0 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN1 Y B VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN2 Y C VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XN3 Y D VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
.ends ctree_nor4

.subckt ctree RDONE WOK WBAD RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15
+ BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15 VDDP VSS

* RDONE: C-elements of four, two levels
XC0 rdone0 RD0 RD1 RD2 RD3 VDDP VSS celem4
XC1 rdone1 RD4 RD5 RD6 RD7 VDDP VSS celem4
XC2 rdone2 RD8 RD9 RD10 RD11 VDDP VSS celem4
XC3 rdone3 RD12 RD13 RD14 RD15 VDDP VSS celem4
XC4 RDONE rdone0 rdone1 rdone2 rdone3 VDDP VSS celem4
XCWRDONE0 rdone0 VSS cparasitic c=2f $ 20 um of metal 2 at 0.1 fF/um
XCWRDONE1 rdone1 VSS cparasitic c=2f
XCWRDONE2 rdone2 VSS cparasitic c=2f
XCWRDONE3 rdone3 VSS cparasitic c=2f

* WOK: AND of every GOOD
XG0 goodb0 GOOD0 GOOD1 GOOD2 GOOD3 VDDP VSS ctree_nand4
XG1 goodb1 GOOD4 GOOD5 GOOD6 GOOD7 VDDP VSS ctree_nand4
XG2 goodb2 GOOD8 GOOD9 GOOD10 GOOD11 VDDP VSS ctree_nand4
XG3 goodb3 GOOD12 GOOD13 GOOD14 GOOD15 VDDP VSS ctree_nand4
XG4 WOK goodb0 goodb1 goodb2 goodb3 VDDP VSS ctree_nor4
XCWGOOD0 goodb0 VSS cparasitic c=2f
XCWGOOD1 goodb1 VSS cparasitic c=2f
XCWGOOD2 goodb2 VSS cparasitic c=2f
XCWGOOD3 goodb3 VSS cparasitic c=2f

* WBAD: OR of every BAD
XB0 badb0 BAD0 BAD1 BAD2 BAD3 VDDP VSS ctree_nor4
XB1 badb1 BAD4 BAD5 BAD6 BAD7 VDDP VSS ctree_nor4
XB2 badb2 BAD8 BAD9 BAD10 BAD11 VDDP VSS ctree_nor4
XB3 badb3 BAD12 BAD13 BAD14 BAD15 VDDP VSS ctree_nor4
XB4 WBAD badb0 badb1 badb2 badb3 VDDP VSS ctree_nand4
XCWBAD0 badb0 VSS cparasitic c=2f
XCWBAD1 badb1 VSS cparasitic c=2f
XCWBAD2 badb2 VSS cparasitic c=2f
XCWBAD3 badb3 VSS cparasitic c=2f

.ends ctree
