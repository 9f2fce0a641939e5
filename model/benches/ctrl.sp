* model controller bench: the steps of a read and of a write

* The controller and its isolation gates. Each sensed signal comes from a stand-in of the
* gate that drives it in the macro, each output drives the gates that load it there. The
* sensed signals follow the handshakes of doc/ctrl.md a step at a time, a read and then a
* write on every supply plateau; the requests come from the pins' drivers.

* stimulus: the supply plateaus and the sources of INIT, the requests and the sensed
* signals, with tstop and tmax, written by the runner for the supplies in hand
.include stimulus.sp

* stand-in driver: a small inverter, then one of the driving gate's strength
.subckt model_drive OUT IN VDDP VSS wn=1u wp=2u
XNA mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA mid IN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNB OUT mid VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XPB OUT mid VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends model_drive

* stand-in NAND3 output stage: the input at the foot of the stack switches last, the other
* two are high, as column 15's group arrives last at the tree's output gate
.subckt model_nand3 OUT IN VDDP VSS wn=0.8u wp=0.4u
XNA mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA mid IN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN0 OUT VDDP n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XN1 n1 VDDP n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XN2 n2 mid VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XP0 OUT VDDP VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XP1 OUT VDDP VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XP2 OUT mid VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends model_nand3

* stand-in NOR3 output stage: the input at the top of the PMOS stack switches last, the
* other two are low
.subckt model_nor3 OUT IN VDDP VSS wn=0.4u wp=2.4u
XNA mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPA mid IN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP0 p1 VSS VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XP1 p2 VSS p1 VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XP2 OUT mid p2 VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XN0 OUT VSS VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XN1 OUT VSS VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XN2 OUT mid VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends model_nor3

* gate load standing for the inputs that a signal drives in the macro
.subckt model_load IN VDDP VSS wn=0.6u wp=0.6u
XN VSS IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XP VDDP IN VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends model_load

* requests: 2 kohm from the pins' drivers (benches/harness.sp), each also loaded by the
* sequencer's input buffer (sg13g2_buf_1, 0.55/0.84 um)
rrr rr_s rr 2k
rwr wr_s wr 2k
xlrr rr vddp 0 model_load wn=0.55u wp=0.84u
xlwr wr vddp 0 model_load wn=0.55u wp=0.84u

* INIT from the sequencer's 4x buffer
xinit init init_s vddp 0 model_drive wn=1u wp=2u

* sensed signals, each from a stand-in of the gate that drives it in the macro: PDONE from
* the precharge row's output inverter, ALLB from the tree's NAND3, QUIET and WOK from its
* inverters, WBADB from its NOR3, WLUP from the far-end sense's inverter and WLDN from its
* NOR3; 3 fF of wire on each tree output, as in cells/ctree.sp
xpdone pdone pdone_s vddp 0 model_drive wn=0.5u wp=1u
xallb allb allb_s vddp 0 model_nand3 wn=0.8u wp=0.4u
xquiet quiet quiet_s vddp 0 model_drive wn=0.4u wp=0.8u
xwok wok wok_s vddp 0 model_drive wn=0.4u wp=0.8u
xwbadb wbadb wbadb_s vddp 0 model_nor3 wn=0.3u wp=1.2u
xwlup wlup wlup_s vddp 0 model_drive wn=1.2u wp=2.4u
xwldn wldn wldn_s vddp 0 model_nor3 wn=0.4u wp=2.4u
XCWallb allb 0 cparasitic c=3f
XCWquiet quiet 0 cparasitic c=3f
XCWwok wok 0 cparasitic c=3f
XCWwbadb wbadb 0 cparasitic c=3f

* blocks under test; the latch outputs and ISO stay low
vlow low 0 0
xctrl pren wlen we re rai wai rr wr pdone allb quiet wok wbadb wlup wldn init vddp 0 ctrl
xiso q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa pdoneo
+ low low low low low low low low low low low low low low low low rai wai pdone low vdd 0 iso

* loads: PREN the precharge row's input inverter; WLEN the four predecoder NAND3 inputs;
* RE sixteen 0.6 um latch enables and 5 fF of wire; WE the write driver's input inverter;
* RA and WA a pin (sg13g2_inv_1) and the sequencer's input buffer; PDONE to the sequencer's
* buffer
xlpren pren vddp 0 model_load wn=0.5u wp=1u
xlwlen wlen vddp 0 model_load wn=6u wp=4u
xlre re vddp 0 model_load wn=9.6u wp=0.15u
XCWre re 0 cparasitic c=5f
xlwe we vddp 0 model_load wn=0.4u wp=0.8u
xlra ra vdd 0 model_load wn=1.29u wp=1.96u
xlwa wa vdd 0 model_load wn=1.29u wp=1.96u
xlpdoneo pdoneo vdd 0 model_load wn=0.55u wp=0.84u

.option method=gear reltol=1e-3
.save v(rr) v(wr) v(pren) v(wlen) v(we) v(re) v(ra) v(wa) v(pdone) v(allb) v(quiet) v(wok)
+ v(wlup) v(wldn)
.tran 10p {tstop} 0 {tmax}

.control
* power on at a tight charge tolerance, then the plateaus at the default (as the whole-macro
* benches do, doc/design-notes.md)
option chgtol=1e-15
stop when time > 7n
run
delete all
option chgtol=1e-14
resume
set wr_singlescale
set wr_vecnames
wrdata ctrl.dat v(rr) v(wr) v(pren) v(wlen) v(we) v(re) v(ra) v(wa) v(pdone) v(allb) v(quiet) v(wok) v(wlup) v(wldn)
rusage time totiter tranpoints
.endc
