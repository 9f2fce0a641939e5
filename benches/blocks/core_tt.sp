* core and write drivers, typical transient
.include cells/core.sp
.include cells/wdriver.sp

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* stimulus, 1 kohm sources with 80 ps edges
* precharge off for the write, on again, off for the read, on again
vpren pren_s 0 pwl(0 0 1n 0 1.08n {vdd} 3.5n {vdd} 3.58n 0 5n 0 5.08n {vdd} 7.5n {vdd} 7.58n 0)
rpren pren_s pren 1k
vwe we_s 0 pwl(0 0 1.2n 0 1.28n {vdd} 3.3n {vdd} 3.38n 0)
rwe we_s we 1k
* row 3 wordline: write pulse, then read pulse; 1 kohm stands for the wordline driver
vwl wl_s 0 pwl(0 0 2n 0 2.08n {vdd} 3n {vdd} 3.08n 0 5.2n 0 5.28n {vdd} 7.2n {vdd} 7.28n 0)
rwl wl_s wl3 1k
vwloff wl_off 0 0
rwl0 wl_off wl_idle0 1k
rwl1 wl_off wl_idle1 1k
rwl2 wl_off wl_idle2 1k
rwl4 wl_off wl_idle4 1k
rwl5 wl_off wl_idle5 1k
rwl6 wl_off wl_idle6 1k
rwl7 wl_off wl_idle7 1k
rwl8 wl_off wl_idle8 1k
rwl9 wl_off wl_idle9 1k
rwl10 wl_off wl_idle10 1k
rwl11 wl_off wl_idle11 1k
rwl12 wl_off wl_idle12 1k
rwl13 wl_off wl_idle13 1k
rwl14 wl_off wl_idle14 1k
rwl15 wl_off wl_idle15 1k
* data 0x5555: even bits 1
vdataone d_one 0 {vdd}
vdatazero d_zero 0 0
rd0 d_one d0 1k
rd1 d_zero d1 1k
rd2 d_one d2 1k
rd3 d_zero d3 1k
rd4 d_one d4 1k
rd5 d_zero d5 1k
rd6 d_one d6 1k
rd7 d_zero d7 1k
rd8 d_one d8 1k
rd9 d_zero d9 1k
rd10 d_one d10 1k
rd11 d_zero d11 1k
rd12 d_one d12 1k
rd13 d_zero d13 1k
rd14 d_one d14 1k
rd15 d_zero d15 1k

* devices under test
xcore pdone wlup wldn bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl_idle0 wl_idle1 wl_idle2 wl3 wl_idle4 wl_idle5 wl_idle6 wl_idle7 wl_idle8 wl_idle9 wl_idle10 wl_idle11 wl_idle12 wl_idle13 wl_idle14 wl_idle15 pren vdd vddp 0 core
xdriver bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 we vddp 0 wdriver

* loads: the output latch's two detector gates, 1.5 fF a bitline; 5 fF a controller input
XCLbl0 bl0 0 cparasitic c=1.5f
XCLblb0 blb0 0 cparasitic c=1.5f
XCLbl1 bl1 0 cparasitic c=1.5f
XCLblb1 blb1 0 cparasitic c=1.5f
XCLbl2 bl2 0 cparasitic c=1.5f
XCLblb2 blb2 0 cparasitic c=1.5f
XCLbl3 bl3 0 cparasitic c=1.5f
XCLblb3 blb3 0 cparasitic c=1.5f
XCLbl4 bl4 0 cparasitic c=1.5f
XCLblb4 blb4 0 cparasitic c=1.5f
XCLbl5 bl5 0 cparasitic c=1.5f
XCLblb5 blb5 0 cparasitic c=1.5f
XCLbl6 bl6 0 cparasitic c=1.5f
XCLblb6 blb6 0 cparasitic c=1.5f
XCLbl7 bl7 0 cparasitic c=1.5f
XCLblb7 blb7 0 cparasitic c=1.5f
XCLbl8 bl8 0 cparasitic c=1.5f
XCLblb8 blb8 0 cparasitic c=1.5f
XCLbl9 bl9 0 cparasitic c=1.5f
XCLblb9 blb9 0 cparasitic c=1.5f
XCLbl10 bl10 0 cparasitic c=1.5f
XCLblb10 blb10 0 cparasitic c=1.5f
XCLbl11 bl11 0 cparasitic c=1.5f
XCLblb11 blb11 0 cparasitic c=1.5f
XCLbl12 bl12 0 cparasitic c=1.5f
XCLblb12 blb12 0 cparasitic c=1.5f
XCLbl13 bl13 0 cparasitic c=1.5f
XCLblb13 blb13 0 cparasitic c=1.5f
XCLbl14 bl14 0 cparasitic c=1.5f
XCLblb14 blb14 0 cparasitic c=1.5f
XCLbl15 bl15 0 cparasitic c=1.5f
XCLblb15 blb15 0 cparasitic c=1.5f
XCLpdone pdone 0 cparasitic c=5f
XCLwlup wlup 0 cparasitic c=5f
XCLwldn wldn 0 cparasitic c=5f

* preload: row 3 holds 0xAAAA, every other row 0x5555; bitlines precharged
.ic v(xcore.xarray.xr0c0.q)={vdd} v(xcore.xarray.xr0c0.qb)=0 v(xcore.xarray.xr0c1.q)=0 v(xcore.xarray.xr0c1.qb)={vdd} v(xcore.xarray.xr0c2.q)={vdd} v(xcore.xarray.xr0c2.qb)=0 v(xcore.xarray.xr0c3.q)=0 v(xcore.xarray.xr0c3.qb)={vdd}
.ic v(xcore.xarray.xr0c4.q)={vdd} v(xcore.xarray.xr0c4.qb)=0 v(xcore.xarray.xr0c5.q)=0 v(xcore.xarray.xr0c5.qb)={vdd} v(xcore.xarray.xr0c6.q)={vdd} v(xcore.xarray.xr0c6.qb)=0 v(xcore.xarray.xr0c7.q)=0 v(xcore.xarray.xr0c7.qb)={vdd}
.ic v(xcore.xarray.xr0c8.q)={vdd} v(xcore.xarray.xr0c8.qb)=0 v(xcore.xarray.xr0c9.q)=0 v(xcore.xarray.xr0c9.qb)={vdd} v(xcore.xarray.xr0c10.q)={vdd} v(xcore.xarray.xr0c10.qb)=0 v(xcore.xarray.xr0c11.q)=0 v(xcore.xarray.xr0c11.qb)={vdd}
.ic v(xcore.xarray.xr0c12.q)={vdd} v(xcore.xarray.xr0c12.qb)=0 v(xcore.xarray.xr0c13.q)=0 v(xcore.xarray.xr0c13.qb)={vdd} v(xcore.xarray.xr0c14.q)={vdd} v(xcore.xarray.xr0c14.qb)=0 v(xcore.xarray.xr0c15.q)=0 v(xcore.xarray.xr0c15.qb)={vdd}
.ic v(xcore.xarray.xr1c0.q)={vdd} v(xcore.xarray.xr1c0.qb)=0 v(xcore.xarray.xr1c1.q)=0 v(xcore.xarray.xr1c1.qb)={vdd} v(xcore.xarray.xr1c2.q)={vdd} v(xcore.xarray.xr1c2.qb)=0 v(xcore.xarray.xr1c3.q)=0 v(xcore.xarray.xr1c3.qb)={vdd}
.ic v(xcore.xarray.xr1c4.q)={vdd} v(xcore.xarray.xr1c4.qb)=0 v(xcore.xarray.xr1c5.q)=0 v(xcore.xarray.xr1c5.qb)={vdd} v(xcore.xarray.xr1c6.q)={vdd} v(xcore.xarray.xr1c6.qb)=0 v(xcore.xarray.xr1c7.q)=0 v(xcore.xarray.xr1c7.qb)={vdd}
.ic v(xcore.xarray.xr1c8.q)={vdd} v(xcore.xarray.xr1c8.qb)=0 v(xcore.xarray.xr1c9.q)=0 v(xcore.xarray.xr1c9.qb)={vdd} v(xcore.xarray.xr1c10.q)={vdd} v(xcore.xarray.xr1c10.qb)=0 v(xcore.xarray.xr1c11.q)=0 v(xcore.xarray.xr1c11.qb)={vdd}
.ic v(xcore.xarray.xr1c12.q)={vdd} v(xcore.xarray.xr1c12.qb)=0 v(xcore.xarray.xr1c13.q)=0 v(xcore.xarray.xr1c13.qb)={vdd} v(xcore.xarray.xr1c14.q)={vdd} v(xcore.xarray.xr1c14.qb)=0 v(xcore.xarray.xr1c15.q)=0 v(xcore.xarray.xr1c15.qb)={vdd}
.ic v(xcore.xarray.xr2c0.q)={vdd} v(xcore.xarray.xr2c0.qb)=0 v(xcore.xarray.xr2c1.q)=0 v(xcore.xarray.xr2c1.qb)={vdd} v(xcore.xarray.xr2c2.q)={vdd} v(xcore.xarray.xr2c2.qb)=0 v(xcore.xarray.xr2c3.q)=0 v(xcore.xarray.xr2c3.qb)={vdd}
.ic v(xcore.xarray.xr2c4.q)={vdd} v(xcore.xarray.xr2c4.qb)=0 v(xcore.xarray.xr2c5.q)=0 v(xcore.xarray.xr2c5.qb)={vdd} v(xcore.xarray.xr2c6.q)={vdd} v(xcore.xarray.xr2c6.qb)=0 v(xcore.xarray.xr2c7.q)=0 v(xcore.xarray.xr2c7.qb)={vdd}
.ic v(xcore.xarray.xr2c8.q)={vdd} v(xcore.xarray.xr2c8.qb)=0 v(xcore.xarray.xr2c9.q)=0 v(xcore.xarray.xr2c9.qb)={vdd} v(xcore.xarray.xr2c10.q)={vdd} v(xcore.xarray.xr2c10.qb)=0 v(xcore.xarray.xr2c11.q)=0 v(xcore.xarray.xr2c11.qb)={vdd}
.ic v(xcore.xarray.xr2c12.q)={vdd} v(xcore.xarray.xr2c12.qb)=0 v(xcore.xarray.xr2c13.q)=0 v(xcore.xarray.xr2c13.qb)={vdd} v(xcore.xarray.xr2c14.q)={vdd} v(xcore.xarray.xr2c14.qb)=0 v(xcore.xarray.xr2c15.q)=0 v(xcore.xarray.xr2c15.qb)={vdd}
.ic v(xcore.xarray.xr3c0.q)=0 v(xcore.xarray.xr3c0.qb)={vdd} v(xcore.xarray.xr3c1.q)={vdd} v(xcore.xarray.xr3c1.qb)=0 v(xcore.xarray.xr3c2.q)=0 v(xcore.xarray.xr3c2.qb)={vdd} v(xcore.xarray.xr3c3.q)={vdd} v(xcore.xarray.xr3c3.qb)=0
.ic v(xcore.xarray.xr3c4.q)=0 v(xcore.xarray.xr3c4.qb)={vdd} v(xcore.xarray.xr3c5.q)={vdd} v(xcore.xarray.xr3c5.qb)=0 v(xcore.xarray.xr3c6.q)=0 v(xcore.xarray.xr3c6.qb)={vdd} v(xcore.xarray.xr3c7.q)={vdd} v(xcore.xarray.xr3c7.qb)=0
.ic v(xcore.xarray.xr3c8.q)=0 v(xcore.xarray.xr3c8.qb)={vdd} v(xcore.xarray.xr3c9.q)={vdd} v(xcore.xarray.xr3c9.qb)=0 v(xcore.xarray.xr3c10.q)=0 v(xcore.xarray.xr3c10.qb)={vdd} v(xcore.xarray.xr3c11.q)={vdd} v(xcore.xarray.xr3c11.qb)=0
.ic v(xcore.xarray.xr3c12.q)=0 v(xcore.xarray.xr3c12.qb)={vdd} v(xcore.xarray.xr3c13.q)={vdd} v(xcore.xarray.xr3c13.qb)=0 v(xcore.xarray.xr3c14.q)=0 v(xcore.xarray.xr3c14.qb)={vdd} v(xcore.xarray.xr3c15.q)={vdd} v(xcore.xarray.xr3c15.qb)=0
.ic v(xcore.xarray.xr4c0.q)={vdd} v(xcore.xarray.xr4c0.qb)=0 v(xcore.xarray.xr4c1.q)=0 v(xcore.xarray.xr4c1.qb)={vdd} v(xcore.xarray.xr4c2.q)={vdd} v(xcore.xarray.xr4c2.qb)=0 v(xcore.xarray.xr4c3.q)=0 v(xcore.xarray.xr4c3.qb)={vdd}
.ic v(xcore.xarray.xr4c4.q)={vdd} v(xcore.xarray.xr4c4.qb)=0 v(xcore.xarray.xr4c5.q)=0 v(xcore.xarray.xr4c5.qb)={vdd} v(xcore.xarray.xr4c6.q)={vdd} v(xcore.xarray.xr4c6.qb)=0 v(xcore.xarray.xr4c7.q)=0 v(xcore.xarray.xr4c7.qb)={vdd}
.ic v(xcore.xarray.xr4c8.q)={vdd} v(xcore.xarray.xr4c8.qb)=0 v(xcore.xarray.xr4c9.q)=0 v(xcore.xarray.xr4c9.qb)={vdd} v(xcore.xarray.xr4c10.q)={vdd} v(xcore.xarray.xr4c10.qb)=0 v(xcore.xarray.xr4c11.q)=0 v(xcore.xarray.xr4c11.qb)={vdd}
.ic v(xcore.xarray.xr4c12.q)={vdd} v(xcore.xarray.xr4c12.qb)=0 v(xcore.xarray.xr4c13.q)=0 v(xcore.xarray.xr4c13.qb)={vdd} v(xcore.xarray.xr4c14.q)={vdd} v(xcore.xarray.xr4c14.qb)=0 v(xcore.xarray.xr4c15.q)=0 v(xcore.xarray.xr4c15.qb)={vdd}
.ic v(xcore.xarray.xr5c0.q)={vdd} v(xcore.xarray.xr5c0.qb)=0 v(xcore.xarray.xr5c1.q)=0 v(xcore.xarray.xr5c1.qb)={vdd} v(xcore.xarray.xr5c2.q)={vdd} v(xcore.xarray.xr5c2.qb)=0 v(xcore.xarray.xr5c3.q)=0 v(xcore.xarray.xr5c3.qb)={vdd}
.ic v(xcore.xarray.xr5c4.q)={vdd} v(xcore.xarray.xr5c4.qb)=0 v(xcore.xarray.xr5c5.q)=0 v(xcore.xarray.xr5c5.qb)={vdd} v(xcore.xarray.xr5c6.q)={vdd} v(xcore.xarray.xr5c6.qb)=0 v(xcore.xarray.xr5c7.q)=0 v(xcore.xarray.xr5c7.qb)={vdd}
.ic v(xcore.xarray.xr5c8.q)={vdd} v(xcore.xarray.xr5c8.qb)=0 v(xcore.xarray.xr5c9.q)=0 v(xcore.xarray.xr5c9.qb)={vdd} v(xcore.xarray.xr5c10.q)={vdd} v(xcore.xarray.xr5c10.qb)=0 v(xcore.xarray.xr5c11.q)=0 v(xcore.xarray.xr5c11.qb)={vdd}
.ic v(xcore.xarray.xr5c12.q)={vdd} v(xcore.xarray.xr5c12.qb)=0 v(xcore.xarray.xr5c13.q)=0 v(xcore.xarray.xr5c13.qb)={vdd} v(xcore.xarray.xr5c14.q)={vdd} v(xcore.xarray.xr5c14.qb)=0 v(xcore.xarray.xr5c15.q)=0 v(xcore.xarray.xr5c15.qb)={vdd}
.ic v(xcore.xarray.xr6c0.q)={vdd} v(xcore.xarray.xr6c0.qb)=0 v(xcore.xarray.xr6c1.q)=0 v(xcore.xarray.xr6c1.qb)={vdd} v(xcore.xarray.xr6c2.q)={vdd} v(xcore.xarray.xr6c2.qb)=0 v(xcore.xarray.xr6c3.q)=0 v(xcore.xarray.xr6c3.qb)={vdd}
.ic v(xcore.xarray.xr6c4.q)={vdd} v(xcore.xarray.xr6c4.qb)=0 v(xcore.xarray.xr6c5.q)=0 v(xcore.xarray.xr6c5.qb)={vdd} v(xcore.xarray.xr6c6.q)={vdd} v(xcore.xarray.xr6c6.qb)=0 v(xcore.xarray.xr6c7.q)=0 v(xcore.xarray.xr6c7.qb)={vdd}
.ic v(xcore.xarray.xr6c8.q)={vdd} v(xcore.xarray.xr6c8.qb)=0 v(xcore.xarray.xr6c9.q)=0 v(xcore.xarray.xr6c9.qb)={vdd} v(xcore.xarray.xr6c10.q)={vdd} v(xcore.xarray.xr6c10.qb)=0 v(xcore.xarray.xr6c11.q)=0 v(xcore.xarray.xr6c11.qb)={vdd}
.ic v(xcore.xarray.xr6c12.q)={vdd} v(xcore.xarray.xr6c12.qb)=0 v(xcore.xarray.xr6c13.q)=0 v(xcore.xarray.xr6c13.qb)={vdd} v(xcore.xarray.xr6c14.q)={vdd} v(xcore.xarray.xr6c14.qb)=0 v(xcore.xarray.xr6c15.q)=0 v(xcore.xarray.xr6c15.qb)={vdd}
.ic v(xcore.xarray.xr7c0.q)={vdd} v(xcore.xarray.xr7c0.qb)=0 v(xcore.xarray.xr7c1.q)=0 v(xcore.xarray.xr7c1.qb)={vdd} v(xcore.xarray.xr7c2.q)={vdd} v(xcore.xarray.xr7c2.qb)=0 v(xcore.xarray.xr7c3.q)=0 v(xcore.xarray.xr7c3.qb)={vdd}
.ic v(xcore.xarray.xr7c4.q)={vdd} v(xcore.xarray.xr7c4.qb)=0 v(xcore.xarray.xr7c5.q)=0 v(xcore.xarray.xr7c5.qb)={vdd} v(xcore.xarray.xr7c6.q)={vdd} v(xcore.xarray.xr7c6.qb)=0 v(xcore.xarray.xr7c7.q)=0 v(xcore.xarray.xr7c7.qb)={vdd}
.ic v(xcore.xarray.xr7c8.q)={vdd} v(xcore.xarray.xr7c8.qb)=0 v(xcore.xarray.xr7c9.q)=0 v(xcore.xarray.xr7c9.qb)={vdd} v(xcore.xarray.xr7c10.q)={vdd} v(xcore.xarray.xr7c10.qb)=0 v(xcore.xarray.xr7c11.q)=0 v(xcore.xarray.xr7c11.qb)={vdd}
.ic v(xcore.xarray.xr7c12.q)={vdd} v(xcore.xarray.xr7c12.qb)=0 v(xcore.xarray.xr7c13.q)=0 v(xcore.xarray.xr7c13.qb)={vdd} v(xcore.xarray.xr7c14.q)={vdd} v(xcore.xarray.xr7c14.qb)=0 v(xcore.xarray.xr7c15.q)=0 v(xcore.xarray.xr7c15.qb)={vdd}
.ic v(xcore.xarray.xr8c0.q)={vdd} v(xcore.xarray.xr8c0.qb)=0 v(xcore.xarray.xr8c1.q)=0 v(xcore.xarray.xr8c1.qb)={vdd} v(xcore.xarray.xr8c2.q)={vdd} v(xcore.xarray.xr8c2.qb)=0 v(xcore.xarray.xr8c3.q)=0 v(xcore.xarray.xr8c3.qb)={vdd}
.ic v(xcore.xarray.xr8c4.q)={vdd} v(xcore.xarray.xr8c4.qb)=0 v(xcore.xarray.xr8c5.q)=0 v(xcore.xarray.xr8c5.qb)={vdd} v(xcore.xarray.xr8c6.q)={vdd} v(xcore.xarray.xr8c6.qb)=0 v(xcore.xarray.xr8c7.q)=0 v(xcore.xarray.xr8c7.qb)={vdd}
.ic v(xcore.xarray.xr8c8.q)={vdd} v(xcore.xarray.xr8c8.qb)=0 v(xcore.xarray.xr8c9.q)=0 v(xcore.xarray.xr8c9.qb)={vdd} v(xcore.xarray.xr8c10.q)={vdd} v(xcore.xarray.xr8c10.qb)=0 v(xcore.xarray.xr8c11.q)=0 v(xcore.xarray.xr8c11.qb)={vdd}
.ic v(xcore.xarray.xr8c12.q)={vdd} v(xcore.xarray.xr8c12.qb)=0 v(xcore.xarray.xr8c13.q)=0 v(xcore.xarray.xr8c13.qb)={vdd} v(xcore.xarray.xr8c14.q)={vdd} v(xcore.xarray.xr8c14.qb)=0 v(xcore.xarray.xr8c15.q)=0 v(xcore.xarray.xr8c15.qb)={vdd}
.ic v(xcore.xarray.xr9c0.q)={vdd} v(xcore.xarray.xr9c0.qb)=0 v(xcore.xarray.xr9c1.q)=0 v(xcore.xarray.xr9c1.qb)={vdd} v(xcore.xarray.xr9c2.q)={vdd} v(xcore.xarray.xr9c2.qb)=0 v(xcore.xarray.xr9c3.q)=0 v(xcore.xarray.xr9c3.qb)={vdd}
.ic v(xcore.xarray.xr9c4.q)={vdd} v(xcore.xarray.xr9c4.qb)=0 v(xcore.xarray.xr9c5.q)=0 v(xcore.xarray.xr9c5.qb)={vdd} v(xcore.xarray.xr9c6.q)={vdd} v(xcore.xarray.xr9c6.qb)=0 v(xcore.xarray.xr9c7.q)=0 v(xcore.xarray.xr9c7.qb)={vdd}
.ic v(xcore.xarray.xr9c8.q)={vdd} v(xcore.xarray.xr9c8.qb)=0 v(xcore.xarray.xr9c9.q)=0 v(xcore.xarray.xr9c9.qb)={vdd} v(xcore.xarray.xr9c10.q)={vdd} v(xcore.xarray.xr9c10.qb)=0 v(xcore.xarray.xr9c11.q)=0 v(xcore.xarray.xr9c11.qb)={vdd}
.ic v(xcore.xarray.xr9c12.q)={vdd} v(xcore.xarray.xr9c12.qb)=0 v(xcore.xarray.xr9c13.q)=0 v(xcore.xarray.xr9c13.qb)={vdd} v(xcore.xarray.xr9c14.q)={vdd} v(xcore.xarray.xr9c14.qb)=0 v(xcore.xarray.xr9c15.q)=0 v(xcore.xarray.xr9c15.qb)={vdd}
.ic v(xcore.xarray.xr10c0.q)={vdd} v(xcore.xarray.xr10c0.qb)=0 v(xcore.xarray.xr10c1.q)=0 v(xcore.xarray.xr10c1.qb)={vdd} v(xcore.xarray.xr10c2.q)={vdd} v(xcore.xarray.xr10c2.qb)=0 v(xcore.xarray.xr10c3.q)=0 v(xcore.xarray.xr10c3.qb)={vdd}
.ic v(xcore.xarray.xr10c4.q)={vdd} v(xcore.xarray.xr10c4.qb)=0 v(xcore.xarray.xr10c5.q)=0 v(xcore.xarray.xr10c5.qb)={vdd} v(xcore.xarray.xr10c6.q)={vdd} v(xcore.xarray.xr10c6.qb)=0 v(xcore.xarray.xr10c7.q)=0 v(xcore.xarray.xr10c7.qb)={vdd}
.ic v(xcore.xarray.xr10c8.q)={vdd} v(xcore.xarray.xr10c8.qb)=0 v(xcore.xarray.xr10c9.q)=0 v(xcore.xarray.xr10c9.qb)={vdd} v(xcore.xarray.xr10c10.q)={vdd} v(xcore.xarray.xr10c10.qb)=0 v(xcore.xarray.xr10c11.q)=0 v(xcore.xarray.xr10c11.qb)={vdd}
.ic v(xcore.xarray.xr10c12.q)={vdd} v(xcore.xarray.xr10c12.qb)=0 v(xcore.xarray.xr10c13.q)=0 v(xcore.xarray.xr10c13.qb)={vdd} v(xcore.xarray.xr10c14.q)={vdd} v(xcore.xarray.xr10c14.qb)=0 v(xcore.xarray.xr10c15.q)=0 v(xcore.xarray.xr10c15.qb)={vdd}
.ic v(xcore.xarray.xr11c0.q)={vdd} v(xcore.xarray.xr11c0.qb)=0 v(xcore.xarray.xr11c1.q)=0 v(xcore.xarray.xr11c1.qb)={vdd} v(xcore.xarray.xr11c2.q)={vdd} v(xcore.xarray.xr11c2.qb)=0 v(xcore.xarray.xr11c3.q)=0 v(xcore.xarray.xr11c3.qb)={vdd}
.ic v(xcore.xarray.xr11c4.q)={vdd} v(xcore.xarray.xr11c4.qb)=0 v(xcore.xarray.xr11c5.q)=0 v(xcore.xarray.xr11c5.qb)={vdd} v(xcore.xarray.xr11c6.q)={vdd} v(xcore.xarray.xr11c6.qb)=0 v(xcore.xarray.xr11c7.q)=0 v(xcore.xarray.xr11c7.qb)={vdd}
.ic v(xcore.xarray.xr11c8.q)={vdd} v(xcore.xarray.xr11c8.qb)=0 v(xcore.xarray.xr11c9.q)=0 v(xcore.xarray.xr11c9.qb)={vdd} v(xcore.xarray.xr11c10.q)={vdd} v(xcore.xarray.xr11c10.qb)=0 v(xcore.xarray.xr11c11.q)=0 v(xcore.xarray.xr11c11.qb)={vdd}
.ic v(xcore.xarray.xr11c12.q)={vdd} v(xcore.xarray.xr11c12.qb)=0 v(xcore.xarray.xr11c13.q)=0 v(xcore.xarray.xr11c13.qb)={vdd} v(xcore.xarray.xr11c14.q)={vdd} v(xcore.xarray.xr11c14.qb)=0 v(xcore.xarray.xr11c15.q)=0 v(xcore.xarray.xr11c15.qb)={vdd}
.ic v(xcore.xarray.xr12c0.q)={vdd} v(xcore.xarray.xr12c0.qb)=0 v(xcore.xarray.xr12c1.q)=0 v(xcore.xarray.xr12c1.qb)={vdd} v(xcore.xarray.xr12c2.q)={vdd} v(xcore.xarray.xr12c2.qb)=0 v(xcore.xarray.xr12c3.q)=0 v(xcore.xarray.xr12c3.qb)={vdd}
.ic v(xcore.xarray.xr12c4.q)={vdd} v(xcore.xarray.xr12c4.qb)=0 v(xcore.xarray.xr12c5.q)=0 v(xcore.xarray.xr12c5.qb)={vdd} v(xcore.xarray.xr12c6.q)={vdd} v(xcore.xarray.xr12c6.qb)=0 v(xcore.xarray.xr12c7.q)=0 v(xcore.xarray.xr12c7.qb)={vdd}
.ic v(xcore.xarray.xr12c8.q)={vdd} v(xcore.xarray.xr12c8.qb)=0 v(xcore.xarray.xr12c9.q)=0 v(xcore.xarray.xr12c9.qb)={vdd} v(xcore.xarray.xr12c10.q)={vdd} v(xcore.xarray.xr12c10.qb)=0 v(xcore.xarray.xr12c11.q)=0 v(xcore.xarray.xr12c11.qb)={vdd}
.ic v(xcore.xarray.xr12c12.q)={vdd} v(xcore.xarray.xr12c12.qb)=0 v(xcore.xarray.xr12c13.q)=0 v(xcore.xarray.xr12c13.qb)={vdd} v(xcore.xarray.xr12c14.q)={vdd} v(xcore.xarray.xr12c14.qb)=0 v(xcore.xarray.xr12c15.q)=0 v(xcore.xarray.xr12c15.qb)={vdd}
.ic v(xcore.xarray.xr13c0.q)={vdd} v(xcore.xarray.xr13c0.qb)=0 v(xcore.xarray.xr13c1.q)=0 v(xcore.xarray.xr13c1.qb)={vdd} v(xcore.xarray.xr13c2.q)={vdd} v(xcore.xarray.xr13c2.qb)=0 v(xcore.xarray.xr13c3.q)=0 v(xcore.xarray.xr13c3.qb)={vdd}
.ic v(xcore.xarray.xr13c4.q)={vdd} v(xcore.xarray.xr13c4.qb)=0 v(xcore.xarray.xr13c5.q)=0 v(xcore.xarray.xr13c5.qb)={vdd} v(xcore.xarray.xr13c6.q)={vdd} v(xcore.xarray.xr13c6.qb)=0 v(xcore.xarray.xr13c7.q)=0 v(xcore.xarray.xr13c7.qb)={vdd}
.ic v(xcore.xarray.xr13c8.q)={vdd} v(xcore.xarray.xr13c8.qb)=0 v(xcore.xarray.xr13c9.q)=0 v(xcore.xarray.xr13c9.qb)={vdd} v(xcore.xarray.xr13c10.q)={vdd} v(xcore.xarray.xr13c10.qb)=0 v(xcore.xarray.xr13c11.q)=0 v(xcore.xarray.xr13c11.qb)={vdd}
.ic v(xcore.xarray.xr13c12.q)={vdd} v(xcore.xarray.xr13c12.qb)=0 v(xcore.xarray.xr13c13.q)=0 v(xcore.xarray.xr13c13.qb)={vdd} v(xcore.xarray.xr13c14.q)={vdd} v(xcore.xarray.xr13c14.qb)=0 v(xcore.xarray.xr13c15.q)=0 v(xcore.xarray.xr13c15.qb)={vdd}
.ic v(xcore.xarray.xr14c0.q)={vdd} v(xcore.xarray.xr14c0.qb)=0 v(xcore.xarray.xr14c1.q)=0 v(xcore.xarray.xr14c1.qb)={vdd} v(xcore.xarray.xr14c2.q)={vdd} v(xcore.xarray.xr14c2.qb)=0 v(xcore.xarray.xr14c3.q)=0 v(xcore.xarray.xr14c3.qb)={vdd}
.ic v(xcore.xarray.xr14c4.q)={vdd} v(xcore.xarray.xr14c4.qb)=0 v(xcore.xarray.xr14c5.q)=0 v(xcore.xarray.xr14c5.qb)={vdd} v(xcore.xarray.xr14c6.q)={vdd} v(xcore.xarray.xr14c6.qb)=0 v(xcore.xarray.xr14c7.q)=0 v(xcore.xarray.xr14c7.qb)={vdd}
.ic v(xcore.xarray.xr14c8.q)={vdd} v(xcore.xarray.xr14c8.qb)=0 v(xcore.xarray.xr14c9.q)=0 v(xcore.xarray.xr14c9.qb)={vdd} v(xcore.xarray.xr14c10.q)={vdd} v(xcore.xarray.xr14c10.qb)=0 v(xcore.xarray.xr14c11.q)=0 v(xcore.xarray.xr14c11.qb)={vdd}
.ic v(xcore.xarray.xr14c12.q)={vdd} v(xcore.xarray.xr14c12.qb)=0 v(xcore.xarray.xr14c13.q)=0 v(xcore.xarray.xr14c13.qb)={vdd} v(xcore.xarray.xr14c14.q)={vdd} v(xcore.xarray.xr14c14.qb)=0 v(xcore.xarray.xr14c15.q)=0 v(xcore.xarray.xr14c15.qb)={vdd}
.ic v(xcore.xarray.xr15c0.q)={vdd} v(xcore.xarray.xr15c0.qb)=0 v(xcore.xarray.xr15c1.q)=0 v(xcore.xarray.xr15c1.qb)={vdd} v(xcore.xarray.xr15c2.q)={vdd} v(xcore.xarray.xr15c2.qb)=0 v(xcore.xarray.xr15c3.q)=0 v(xcore.xarray.xr15c3.qb)={vdd}
.ic v(xcore.xarray.xr15c4.q)={vdd} v(xcore.xarray.xr15c4.qb)=0 v(xcore.xarray.xr15c5.q)=0 v(xcore.xarray.xr15c5.qb)={vdd} v(xcore.xarray.xr15c6.q)={vdd} v(xcore.xarray.xr15c6.qb)=0 v(xcore.xarray.xr15c7.q)=0 v(xcore.xarray.xr15c7.qb)={vdd}
.ic v(xcore.xarray.xr15c8.q)={vdd} v(xcore.xarray.xr15c8.qb)=0 v(xcore.xarray.xr15c9.q)=0 v(xcore.xarray.xr15c9.qb)={vdd} v(xcore.xarray.xr15c10.q)={vdd} v(xcore.xarray.xr15c10.qb)=0 v(xcore.xarray.xr15c11.q)=0 v(xcore.xarray.xr15c11.qb)={vdd}
.ic v(xcore.xarray.xr15c12.q)={vdd} v(xcore.xarray.xr15c12.qb)=0 v(xcore.xarray.xr15c13.q)=0 v(xcore.xarray.xr15c13.qb)={vdd} v(xcore.xarray.xr15c14.q)={vdd} v(xcore.xarray.xr15c14.qb)=0 v(xcore.xarray.xr15c15.q)=0 v(xcore.xarray.xr15c15.qb)={vdd}
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

.option method=gear reltol=1e-4
.save v(pren) v(we) v(wl3) v(vdd) v(pdone) v(wlup) v(wldn) v(bl15)
.save v(xcore.xarray.xr3c0.q) v(xcore.xarray.xr3c1.q) v(xcore.xarray.xr3c2.q) v(xcore.xarray.xr3c3.q) v(xcore.xarray.xr3c4.q) v(xcore.xarray.xr3c5.q) v(xcore.xarray.xr3c6.q) v(xcore.xarray.xr3c7.q)
.save v(xcore.xarray.xr3c8.q) v(xcore.xarray.xr3c9.q) v(xcore.xarray.xr3c10.q) v(xcore.xarray.xr3c11.q) v(xcore.xarray.xr3c12.q) v(xcore.xarray.xr3c13.q) v(xcore.xarray.xr3c14.q) v(xcore.xarray.xr3c15.q)
.save v(xcore.xarray.xr3c0.qb) v(xcore.xarray.xr3c1.qb) v(xcore.xarray.xr3c2.qb) v(xcore.xarray.xr3c3.qb) v(xcore.xarray.xr3c4.qb) v(xcore.xarray.xr3c5.qb) v(xcore.xarray.xr3c6.qb) v(xcore.xarray.xr3c7.qb)
.save v(xcore.xarray.xr3c8.qb) v(xcore.xarray.xr3c9.qb) v(xcore.xarray.xr3c10.qb) v(xcore.xarray.xr3c11.qb) v(xcore.xarray.xr3c12.qb) v(xcore.xarray.xr3c13.qb) v(xcore.xarray.xr3c14.qb) v(xcore.xarray.xr3c15.qb)
.save @n.xcore.xarray.xr3c15.xna0.nsg13_lv_nmos[ids]
.tran 10p 9n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.4 * supply
set half = "$&half"
set low = "$&low"

* drive: WE rise to column 15's driven bitline (BL15, D15 = 0) below 0.4 VDD
meas tran we_rise when v(we)=$half rise=1
meas tran bl15_driven when v(bl15)=$low fall=1
let t_drive_ns = (bl15_driven - we_rise) * 1e9
echo "t_drive_ns = $&t_drive_ns"

* flip: wordline at 50% to q and qb crossing, column 15 and the slowest of the word
meas tran wl_write when v(wl3)=$half rise=1
meas tran flip0 when v(xcore.xarray.xr3c0.q)=v(xcore.xarray.xr3c0.qb) cross=1
meas tran flip1 when v(xcore.xarray.xr3c1.q)=v(xcore.xarray.xr3c1.qb) cross=1
meas tran flip2 when v(xcore.xarray.xr3c2.q)=v(xcore.xarray.xr3c2.qb) cross=1
meas tran flip3 when v(xcore.xarray.xr3c3.q)=v(xcore.xarray.xr3c3.qb) cross=1
meas tran flip4 when v(xcore.xarray.xr3c4.q)=v(xcore.xarray.xr3c4.qb) cross=1
meas tran flip5 when v(xcore.xarray.xr3c5.q)=v(xcore.xarray.xr3c5.qb) cross=1
meas tran flip6 when v(xcore.xarray.xr3c6.q)=v(xcore.xarray.xr3c6.qb) cross=1
meas tran flip7 when v(xcore.xarray.xr3c7.q)=v(xcore.xarray.xr3c7.qb) cross=1
meas tran flip8 when v(xcore.xarray.xr3c8.q)=v(xcore.xarray.xr3c8.qb) cross=1
meas tran flip9 when v(xcore.xarray.xr3c9.q)=v(xcore.xarray.xr3c9.qb) cross=1
meas tran flip10 when v(xcore.xarray.xr3c10.q)=v(xcore.xarray.xr3c10.qb) cross=1
meas tran flip11 when v(xcore.xarray.xr3c11.q)=v(xcore.xarray.xr3c11.qb) cross=1
meas tran flip12 when v(xcore.xarray.xr3c12.q)=v(xcore.xarray.xr3c12.qb) cross=1
meas tran flip13 when v(xcore.xarray.xr3c13.q)=v(xcore.xarray.xr3c13.qb) cross=1
meas tran flip14 when v(xcore.xarray.xr3c14.q)=v(xcore.xarray.xr3c14.qb) cross=1
meas tran flip15 when v(xcore.xarray.xr3c15.q)=v(xcore.xarray.xr3c15.qb) cross=1
let t_flip_ps = (flip15 - wl_write) * 1e12
let slowest = flip0
if flip1 gt slowest
  let slowest = flip1
end
if flip2 gt slowest
  let slowest = flip2
end
if flip3 gt slowest
  let slowest = flip3
end
if flip4 gt slowest
  let slowest = flip4
end
if flip5 gt slowest
  let slowest = flip5
end
if flip6 gt slowest
  let slowest = flip6
end
if flip7 gt slowest
  let slowest = flip7
end
if flip8 gt slowest
  let slowest = flip8
end
if flip9 gt slowest
  let slowest = flip9
end
if flip10 gt slowest
  let slowest = flip10
end
if flip11 gt slowest
  let slowest = flip11
end
if flip12 gt slowest
  let slowest = flip12
end
if flip13 gt slowest
  let slowest = flip13
end
if flip14 gt slowest
  let slowest = flip14
end
if flip15 gt slowest
  let slowest = flip15
end
let t_flip_max_ps = (slowest - wl_write) * 1e12
echo "t_flip_ps = $&t_flip_ps"
echo "t_flip_max_ps = $&t_flip_max_ps"

* read: row 3 now holds 0x5555, so column 15 reads 0 and discharges BL15
meas tran wl_read when v(wl3)=$half rise=2
meas tran bl15_read when v(bl15)=$low fall=2
let t_discharge_ns = (bl15_read - wl_read) * 1e9
echo "t_discharge_ns = $&t_discharge_ns"
* read current: column 15's pass-gate current averaged over that discharge
meas tran i_read avg @n.xcore.xarray.xr3c15.xna0.nsg13_lv_nmos[ids] from=wl_read to=bl15_read
let i_read_ua = abs(i_read) * 1e6
echo "i_read_ua = $&i_read_ua"

* precharge after the read: PREN fall to PDONE rise
meas tran pren_fall when v(pren)=$half fall=2
meas tran pdone_rise when v(pdone)=$half rise=2
let t_precharge_ns = (pdone_rise - pren_fall) * 1e9
echo "t_precharge_ns = $&t_precharge_ns"

* precharge after the write, for reference
meas tran pren_fall_write when v(pren)=$half fall=1
meas tran pdone_rise_write when v(pdone)=$half rise=1
let t_precharge_write_ns = (pdone_rise_write - pren_fall_write) * 1e9
echo "t_precharge_write_ns = $&t_precharge_write_ns"

* far-end wordline sense against the wordline at 50%
meas tran wlup_rise when v(wlup)=$half rise=1
meas tran wl_write_fall when v(wl3)=$half fall=1
meas tran wldn_rise when v(wldn)=$half rise=1
let t_wlup_ps = (wlup_rise - wl_write) * 1e12
let t_wldn_ps = (wldn_rise - wl_write_fall) * 1e12
echo "t_wlup_ps = $&t_wlup_ps"
echo "t_wldn_ps = $&t_wldn_ps"

* word held after the read: 0x5555 in row 3
let errors = 0
if v(xcore.xarray.xr3c0.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c0.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c1.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c1.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c2.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c2.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c3.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c3.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c4.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c4.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c5.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c5.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c6.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c6.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c7.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c7.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c8.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c8.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c9.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c9.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c10.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c10.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c11.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c11.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c12.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c12.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c13.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c13.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c14.q)[length(v(wl3))-1] lt v(xcore.xarray.xr3c14.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
if v(xcore.xarray.xr3c15.q)[length(v(wl3))-1] gt v(xcore.xarray.xr3c15.qb)[length(v(wl3))-1]
  let errors = errors + 1
end
echo "read_back_errors = $&errors"
.endc
.end
