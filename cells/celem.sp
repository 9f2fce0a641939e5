* C-elements

* Output stage of a generalised C-element. NODE is driven by the element's set and reset
* networks and held by the weak feedback inverter between their pulses; OUT is its
* complement. The keeper is long so that a stack of four PMOS at 0.75 V overrides it quickly.
.subckt gcstage OUT NODE VDDP VSS wn=0.3u wp=0.6u
XPO OUT NODE VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNO OUT NODE VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XPK NODE OUT VDDP VDDP sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK NODE OUT VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends gcstage

* Output stage whose INIT pulls NODE high (OUT low). INITB is INIT inverted.
.subckt gcstage_high OUT NODE INITB VDDP VSS wn=0.3u wp=0.6u
XPI NODE INITB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS OUT NODE VDDP VSS gcstage wn={wn} wp={wp}
.ends gcstage_high

* Output stage whose INIT pulls NODE low (OUT high)
.subckt gcstage_low OUT NODE INIT VDDP VSS wn=0.3u wp=0.6u
XNI NODE INIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XS OUT NODE VDDP VSS gcstage wn={wn} wp={wp}
.ends gcstage_low

* Four-input Muller C-element: OUT rises when A B C D are all high, falls when all are low
.subckt celem4 OUT A B C D VDDP VSS
* all high: pull node low
XN1 n1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XN2 n2 B n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XN3 n3 C n2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XN4 node D n3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* all low: pull node high
XP1 p1 A VDDP VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP2 p2 B p1 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP3 p3 C p2 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP4 node D p3 VDDP sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XS OUT node VDDP VSS gcstage
.ends celem4
