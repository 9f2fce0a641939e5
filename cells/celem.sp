* C-element output stages

* Output stage of a generalised C-element. NODE is driven by the element's set and reset
* networks and held by the weak feedback inverter between their pulses; OUT is its
* complement. The keeper is long so that a stack of three at 0.75 V overrides it quickly.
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
