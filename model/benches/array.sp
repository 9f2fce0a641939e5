* model array bench: drive, precharge, read and bitline capacitance of column 15

* The read datapath of the macro without its controller: decoder, core, write drivers,
* output latches and completion trees. Each controller output comes from a stand-in of the
* controller's output stage. Row 15 holds 0x5555, so column 15 drives and reads on BL15.
* One run steps the supply through the plateaus of the fit.

* stimulus: the supply plateaus, the controller outputs' and the data's sources and the
* sink's gate, with tstop and tmax, written by the runner for the supplies in hand
.include stimulus.sp

* controller output stage: the C-element node, pulled down and up by single devices as
* strong as the controller's access-path set stack (three 1 um NMOS) and reset stack (two
* 1.2 um PMOS), and its own output inverter with keeper (gcstage_high of cells/celem.sp), so
* that each output has about the edge that it has in the macro. Single devices leave no
* stack node to float between edges.
.subckt model_ctrl_out OUT IN VDDP VSS wn=1u wp=2u
XNS node IN VSS VSS sg13_lv_nmos w=0.34u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.36u ps=1.36u
XPR node IN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XS OUT node VDDP VDDP VSS gcstage_high wn={wn} wp={wp}
.ends model_ctrl_out

* gate load standing for the inputs that a signal drives in the macro
.subckt model_load IN VDDP VSS wn=0.6u wp=0.6u
XN VSS IN VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XP VDDP IN VDDP VDDP sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends model_load

* controller outputs: precharge off for the drive, on from ground, off for the read; the
* write drivers and the wordline follow the precharge by a few percent of a phase, as in
* the controller they follow it by a step
xpren pren pren_s vddp 0 model_ctrl_out wn=1u wp=2u
xwe we we_s vddp 0 model_ctrl_out wn=0.6u wp=1.2u
xwlen wlen wlen_s vddp 0 model_ctrl_out wn=1u wp=2u
xre re re_s vddp 0 model_ctrl_out wn=1u wp=2u
* the controller's own gates on its outputs (cells/ctrl.sp)
xlpren pren vddp 0 model_load wn=2.8u wp=0.15u
xlwe we vddp 0 model_load wn=0.9u wp=3.6u
xlwlen wlen vddp 0 model_load wn=0.6u wp=0.15u
xlre re vddp 0 model_load wn=1u wp=1.2u
vinit init 0 0
viso iso 0 0

* address 15 from the pins' drivers, 2 kohm; the data's even and odd bits from two sources,
* 0x5555 for the drive and its complement for the read
ra0 one a0 2k
ra1 one a1 2k
ra2 one a2 2k
ra3 one a3 2k
rd0 deven d0 2k
rd1 dodd d1 2k
rd2 deven d2 2k
rd3 dodd d3 2k
rd4 deven d4 2k
rd5 dodd d5 2k
rd6 deven d6 2k
rd7 dodd d7 2k
rd8 deven d8 2k
rd9 dodd d9 2k
rd10 deven d10 2k
rd11 dodd d11 2k
rd12 deven d12 2k
rd13 dodd d13 2k
rd14 deven d14 2k
rd15 dodd d15 2k

* blocks under test
xdecoder wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 a0 a1 a2 a3 wlen iso vddp 0 decoder
xcore pdone wlup wldn bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pren vdd vddp 0 core
xwdriver bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we vddp 0 wdriver
xoutlatch qi0 qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ good0 good1 good2 good3 good4 good5 good6 good7 good8 good9 good10 good11 good12 good13 good14 good15
+ bad0 bad1 bad2 bad3 bad4 bad5 bad6 bad7 bad8 bad9 bad10 bad11 bad12 bad13 bad14 bad15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 re init vddp 0 outlatch
xctree allb quiet wok wbadb rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ good0 good1 good2 good3 good4 good5 good6 good7 good8 good9 good10 good11 good12 good13 good14 good15
+ bad0 bad1 bad2 bad3 bad4 bad5 bad6 bad7 bad8 bad9 bad10 bad11 bad12 bad13 bad14 bad15 vddp 0 ctree

* loads: the controller's gates on each sensed signal (cells/ctrl.sp; PDONE also the
* isolation gate's) and the isolation gates on the latch outputs (cells/iso.sp)
xlallb allb vddp 0 model_load wn=1u wp=1.6u
xlquiet quiet vddp 0 model_load wn=1u wp=1.6u
xlwok wok vddp 0 model_load wn=1.2u wp=0.15u
xlwbadb wbadb vddp 0 model_load wn=0.15u wp=0.8u
xlpdone pdone vddp 0 model_load wn=1.4u wp=2u
xlwlup wlup vddp 0 model_load wn=1.35u wp=0.7u
xlwldn wldn vddp 0 model_load wn=0.95u wp=0.7u
xlqi0 qi0 vddp 0 model_load wn=0.4u wp=0.4u
xlqi1 qi1 vddp 0 model_load wn=0.4u wp=0.4u
xlqi2 qi2 vddp 0 model_load wn=0.4u wp=0.4u
xlqi3 qi3 vddp 0 model_load wn=0.4u wp=0.4u
xlqi4 qi4 vddp 0 model_load wn=0.4u wp=0.4u
xlqi5 qi5 vddp 0 model_load wn=0.4u wp=0.4u
xlqi6 qi6 vddp 0 model_load wn=0.4u wp=0.4u
xlqi7 qi7 vddp 0 model_load wn=0.4u wp=0.4u
xlqi8 qi8 vddp 0 model_load wn=0.4u wp=0.4u
xlqi9 qi9 vddp 0 model_load wn=0.4u wp=0.4u
xlqi10 qi10 vddp 0 model_load wn=0.4u wp=0.4u
xlqi11 qi11 vddp 0 model_load wn=0.4u wp=0.4u
xlqi12 qi12 vddp 0 model_load wn=0.4u wp=0.4u
xlqi13 qi13 vddp 0 model_load wn=0.4u wp=0.4u
xlqi14 qi14 vddp 0 model_load wn=0.4u wp=0.4u
xlqi15 qi15 vddp 0 model_load wn=0.4u wp=0.4u

* preload: row 15 holds 0x5555, through a 10 kohm conductance to ground on the node of
* each cell that holds 0, faded out by 7 ns (as benches/program.tcl preloads the macro)
vpreloadgate preloadgate 0 pwl(0 1 6n 1 7n 0)
bpreload0 xcore.xarray.xr15c0.qb 0 i = v(xcore.xarray.xr15c0.qb) * v(preloadgate) * 1e-4
bpreload1 xcore.xarray.xr15c1.q 0 i = v(xcore.xarray.xr15c1.q) * v(preloadgate) * 1e-4
bpreload2 xcore.xarray.xr15c2.qb 0 i = v(xcore.xarray.xr15c2.qb) * v(preloadgate) * 1e-4
bpreload3 xcore.xarray.xr15c3.q 0 i = v(xcore.xarray.xr15c3.q) * v(preloadgate) * 1e-4
bpreload4 xcore.xarray.xr15c4.qb 0 i = v(xcore.xarray.xr15c4.qb) * v(preloadgate) * 1e-4
bpreload5 xcore.xarray.xr15c5.q 0 i = v(xcore.xarray.xr15c5.q) * v(preloadgate) * 1e-4
bpreload6 xcore.xarray.xr15c6.qb 0 i = v(xcore.xarray.xr15c6.qb) * v(preloadgate) * 1e-4
bpreload7 xcore.xarray.xr15c7.q 0 i = v(xcore.xarray.xr15c7.q) * v(preloadgate) * 1e-4
bpreload8 xcore.xarray.xr15c8.qb 0 i = v(xcore.xarray.xr15c8.qb) * v(preloadgate) * 1e-4
bpreload9 xcore.xarray.xr15c9.q 0 i = v(xcore.xarray.xr15c9.q) * v(preloadgate) * 1e-4
bpreload10 xcore.xarray.xr15c10.qb 0 i = v(xcore.xarray.xr15c10.qb) * v(preloadgate) * 1e-4
bpreload11 xcore.xarray.xr15c11.q 0 i = v(xcore.xarray.xr15c11.q) * v(preloadgate) * 1e-4
bpreload12 xcore.xarray.xr15c12.qb 0 i = v(xcore.xarray.xr15c12.qb) * v(preloadgate) * 1e-4
bpreload13 xcore.xarray.xr15c13.q 0 i = v(xcore.xarray.xr15c13.q) * v(preloadgate) * 1e-4
bpreload14 xcore.xarray.xr15c14.qb 0 i = v(xcore.xarray.xr15c14.qb) * v(preloadgate) * 1e-4
bpreload15 xcore.xarray.xr15c15.q 0 i = v(xcore.xarray.xr15c15.q) * v(preloadgate) * 1e-4

* capacitance: once the drive is over, a sink of 30 uA per volt of supply on the undriven
* BLB15, with the precharge and every wordline off; below 0.1 V it turns into 10 kohm, so
* that the bitline settles at ground
btest blb15 0 i = v(testgate) * min(30u * v(vdd), max(v(blb15), 0) * 1e-4)

* klu: the sparse solver, as in the whole-macro benches
.option klu method=gear reltol=1e-3
.save v(pren) v(we) v(wlen) v(bl15) v(blb15) v(allb) v(quiet) v(wok) v(pdone) v(wlup) v(wldn)
+ v(testgate)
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
wrdata array.dat v(pren) v(we) v(wlen) v(bl15) v(blb15) v(allb) v(quiet) v(wok) v(pdone) v(wlup) v(wldn) v(testgate)
rusage time totiter tranpoints
.endc
