* core bitline discharge by one cell
.include cells/core.sp

* supplies
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* precharge on until 1 ns, then off; row 3 wordline from 1.5 ns, 1 kohm standing for its driver
vpren pren_s 0 pwl(0 0 1n 0 1.08n {vdd})
rpren pren_s pren 1k
vwl wl_s 0 pwl(0 0 1.5n 0 1.58n {vdd})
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

* core under test
xcore pdone wlup wldn bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl_idle0 wl_idle1 wl_idle2 wl3 wl_idle4 wl_idle5 wl_idle6 wl_idle7 wl_idle8 wl_idle9 wl_idle10 wl_idle11 wl_idle12 wl_idle13 wl_idle14 wl_idle15 pren vdd vddp 0 core

* loads: per bitline the write driver's drain and the output latch's gates, 4 fF; controller
* inputs 5 fF
XCLbl0 bl0 0 cparasitic c=4f
XCLblb0 blb0 0 cparasitic c=4f
XCLbl1 bl1 0 cparasitic c=4f
XCLblb1 blb1 0 cparasitic c=4f
XCLbl2 bl2 0 cparasitic c=4f
XCLblb2 blb2 0 cparasitic c=4f
XCLbl3 bl3 0 cparasitic c=4f
XCLblb3 blb3 0 cparasitic c=4f
XCLbl4 bl4 0 cparasitic c=4f
XCLblb4 blb4 0 cparasitic c=4f
XCLbl5 bl5 0 cparasitic c=4f
XCLblb5 blb5 0 cparasitic c=4f
XCLbl6 bl6 0 cparasitic c=4f
XCLblb6 blb6 0 cparasitic c=4f
XCLbl7 bl7 0 cparasitic c=4f
XCLblb7 blb7 0 cparasitic c=4f
XCLbl8 bl8 0 cparasitic c=4f
XCLblb8 blb8 0 cparasitic c=4f
XCLbl9 bl9 0 cparasitic c=4f
XCLblb9 blb9 0 cparasitic c=4f
XCLbl10 bl10 0 cparasitic c=4f
XCLblb10 blb10 0 cparasitic c=4f
XCLbl11 bl11 0 cparasitic c=4f
XCLblb11 blb11 0 cparasitic c=4f
XCLbl12 bl12 0 cparasitic c=4f
XCLblb12 blb12 0 cparasitic c=4f
XCLbl13 bl13 0 cparasitic c=4f
XCLblb13 blb13 0 cparasitic c=4f
XCLbl14 bl14 0 cparasitic c=4f
XCLblb14 blb14 0 cparasitic c=4f
XCLbl15 bl15 0 cparasitic c=4f
XCLblb15 blb15 0 cparasitic c=4f
XCLpdone pdone 0 cparasitic c=5f
XCLwlup wlup 0 cparasitic c=5f
XCLwldn wldn 0 cparasitic c=5f

* preload: row 3 holds 0x0000, so column 15 discharges BL15; every other row holds 0xFFFF
.ic v(xcore.xarray.xr0c0.q)={vdd} v(xcore.xarray.xr0c0.qb)=0 v(xcore.xarray.xr0c1.q)={vdd} v(xcore.xarray.xr0c1.qb)=0 v(xcore.xarray.xr0c2.q)={vdd} v(xcore.xarray.xr0c2.qb)=0 v(xcore.xarray.xr0c3.q)={vdd} v(xcore.xarray.xr0c3.qb)=0
.ic v(xcore.xarray.xr0c4.q)={vdd} v(xcore.xarray.xr0c4.qb)=0 v(xcore.xarray.xr0c5.q)={vdd} v(xcore.xarray.xr0c5.qb)=0 v(xcore.xarray.xr0c6.q)={vdd} v(xcore.xarray.xr0c6.qb)=0 v(xcore.xarray.xr0c7.q)={vdd} v(xcore.xarray.xr0c7.qb)=0
.ic v(xcore.xarray.xr0c8.q)={vdd} v(xcore.xarray.xr0c8.qb)=0 v(xcore.xarray.xr0c9.q)={vdd} v(xcore.xarray.xr0c9.qb)=0 v(xcore.xarray.xr0c10.q)={vdd} v(xcore.xarray.xr0c10.qb)=0 v(xcore.xarray.xr0c11.q)={vdd} v(xcore.xarray.xr0c11.qb)=0
.ic v(xcore.xarray.xr0c12.q)={vdd} v(xcore.xarray.xr0c12.qb)=0 v(xcore.xarray.xr0c13.q)={vdd} v(xcore.xarray.xr0c13.qb)=0 v(xcore.xarray.xr0c14.q)={vdd} v(xcore.xarray.xr0c14.qb)=0 v(xcore.xarray.xr0c15.q)={vdd} v(xcore.xarray.xr0c15.qb)=0
.ic v(xcore.xarray.xr1c0.q)={vdd} v(xcore.xarray.xr1c0.qb)=0 v(xcore.xarray.xr1c1.q)={vdd} v(xcore.xarray.xr1c1.qb)=0 v(xcore.xarray.xr1c2.q)={vdd} v(xcore.xarray.xr1c2.qb)=0 v(xcore.xarray.xr1c3.q)={vdd} v(xcore.xarray.xr1c3.qb)=0
.ic v(xcore.xarray.xr1c4.q)={vdd} v(xcore.xarray.xr1c4.qb)=0 v(xcore.xarray.xr1c5.q)={vdd} v(xcore.xarray.xr1c5.qb)=0 v(xcore.xarray.xr1c6.q)={vdd} v(xcore.xarray.xr1c6.qb)=0 v(xcore.xarray.xr1c7.q)={vdd} v(xcore.xarray.xr1c7.qb)=0
.ic v(xcore.xarray.xr1c8.q)={vdd} v(xcore.xarray.xr1c8.qb)=0 v(xcore.xarray.xr1c9.q)={vdd} v(xcore.xarray.xr1c9.qb)=0 v(xcore.xarray.xr1c10.q)={vdd} v(xcore.xarray.xr1c10.qb)=0 v(xcore.xarray.xr1c11.q)={vdd} v(xcore.xarray.xr1c11.qb)=0
.ic v(xcore.xarray.xr1c12.q)={vdd} v(xcore.xarray.xr1c12.qb)=0 v(xcore.xarray.xr1c13.q)={vdd} v(xcore.xarray.xr1c13.qb)=0 v(xcore.xarray.xr1c14.q)={vdd} v(xcore.xarray.xr1c14.qb)=0 v(xcore.xarray.xr1c15.q)={vdd} v(xcore.xarray.xr1c15.qb)=0
.ic v(xcore.xarray.xr2c0.q)={vdd} v(xcore.xarray.xr2c0.qb)=0 v(xcore.xarray.xr2c1.q)={vdd} v(xcore.xarray.xr2c1.qb)=0 v(xcore.xarray.xr2c2.q)={vdd} v(xcore.xarray.xr2c2.qb)=0 v(xcore.xarray.xr2c3.q)={vdd} v(xcore.xarray.xr2c3.qb)=0
.ic v(xcore.xarray.xr2c4.q)={vdd} v(xcore.xarray.xr2c4.qb)=0 v(xcore.xarray.xr2c5.q)={vdd} v(xcore.xarray.xr2c5.qb)=0 v(xcore.xarray.xr2c6.q)={vdd} v(xcore.xarray.xr2c6.qb)=0 v(xcore.xarray.xr2c7.q)={vdd} v(xcore.xarray.xr2c7.qb)=0
.ic v(xcore.xarray.xr2c8.q)={vdd} v(xcore.xarray.xr2c8.qb)=0 v(xcore.xarray.xr2c9.q)={vdd} v(xcore.xarray.xr2c9.qb)=0 v(xcore.xarray.xr2c10.q)={vdd} v(xcore.xarray.xr2c10.qb)=0 v(xcore.xarray.xr2c11.q)={vdd} v(xcore.xarray.xr2c11.qb)=0
.ic v(xcore.xarray.xr2c12.q)={vdd} v(xcore.xarray.xr2c12.qb)=0 v(xcore.xarray.xr2c13.q)={vdd} v(xcore.xarray.xr2c13.qb)=0 v(xcore.xarray.xr2c14.q)={vdd} v(xcore.xarray.xr2c14.qb)=0 v(xcore.xarray.xr2c15.q)={vdd} v(xcore.xarray.xr2c15.qb)=0
.ic v(xcore.xarray.xr3c0.q)=0 v(xcore.xarray.xr3c0.qb)={vdd} v(xcore.xarray.xr3c1.q)=0 v(xcore.xarray.xr3c1.qb)={vdd} v(xcore.xarray.xr3c2.q)=0 v(xcore.xarray.xr3c2.qb)={vdd} v(xcore.xarray.xr3c3.q)=0 v(xcore.xarray.xr3c3.qb)={vdd}
.ic v(xcore.xarray.xr3c4.q)=0 v(xcore.xarray.xr3c4.qb)={vdd} v(xcore.xarray.xr3c5.q)=0 v(xcore.xarray.xr3c5.qb)={vdd} v(xcore.xarray.xr3c6.q)=0 v(xcore.xarray.xr3c6.qb)={vdd} v(xcore.xarray.xr3c7.q)=0 v(xcore.xarray.xr3c7.qb)={vdd}
.ic v(xcore.xarray.xr3c8.q)=0 v(xcore.xarray.xr3c8.qb)={vdd} v(xcore.xarray.xr3c9.q)=0 v(xcore.xarray.xr3c9.qb)={vdd} v(xcore.xarray.xr3c10.q)=0 v(xcore.xarray.xr3c10.qb)={vdd} v(xcore.xarray.xr3c11.q)=0 v(xcore.xarray.xr3c11.qb)={vdd}
.ic v(xcore.xarray.xr3c12.q)=0 v(xcore.xarray.xr3c12.qb)={vdd} v(xcore.xarray.xr3c13.q)=0 v(xcore.xarray.xr3c13.qb)={vdd} v(xcore.xarray.xr3c14.q)=0 v(xcore.xarray.xr3c14.qb)={vdd} v(xcore.xarray.xr3c15.q)=0 v(xcore.xarray.xr3c15.qb)={vdd}
.ic v(xcore.xarray.xr4c0.q)={vdd} v(xcore.xarray.xr4c0.qb)=0 v(xcore.xarray.xr4c1.q)={vdd} v(xcore.xarray.xr4c1.qb)=0 v(xcore.xarray.xr4c2.q)={vdd} v(xcore.xarray.xr4c2.qb)=0 v(xcore.xarray.xr4c3.q)={vdd} v(xcore.xarray.xr4c3.qb)=0
.ic v(xcore.xarray.xr4c4.q)={vdd} v(xcore.xarray.xr4c4.qb)=0 v(xcore.xarray.xr4c5.q)={vdd} v(xcore.xarray.xr4c5.qb)=0 v(xcore.xarray.xr4c6.q)={vdd} v(xcore.xarray.xr4c6.qb)=0 v(xcore.xarray.xr4c7.q)={vdd} v(xcore.xarray.xr4c7.qb)=0
.ic v(xcore.xarray.xr4c8.q)={vdd} v(xcore.xarray.xr4c8.qb)=0 v(xcore.xarray.xr4c9.q)={vdd} v(xcore.xarray.xr4c9.qb)=0 v(xcore.xarray.xr4c10.q)={vdd} v(xcore.xarray.xr4c10.qb)=0 v(xcore.xarray.xr4c11.q)={vdd} v(xcore.xarray.xr4c11.qb)=0
.ic v(xcore.xarray.xr4c12.q)={vdd} v(xcore.xarray.xr4c12.qb)=0 v(xcore.xarray.xr4c13.q)={vdd} v(xcore.xarray.xr4c13.qb)=0 v(xcore.xarray.xr4c14.q)={vdd} v(xcore.xarray.xr4c14.qb)=0 v(xcore.xarray.xr4c15.q)={vdd} v(xcore.xarray.xr4c15.qb)=0
.ic v(xcore.xarray.xr5c0.q)={vdd} v(xcore.xarray.xr5c0.qb)=0 v(xcore.xarray.xr5c1.q)={vdd} v(xcore.xarray.xr5c1.qb)=0 v(xcore.xarray.xr5c2.q)={vdd} v(xcore.xarray.xr5c2.qb)=0 v(xcore.xarray.xr5c3.q)={vdd} v(xcore.xarray.xr5c3.qb)=0
.ic v(xcore.xarray.xr5c4.q)={vdd} v(xcore.xarray.xr5c4.qb)=0 v(xcore.xarray.xr5c5.q)={vdd} v(xcore.xarray.xr5c5.qb)=0 v(xcore.xarray.xr5c6.q)={vdd} v(xcore.xarray.xr5c6.qb)=0 v(xcore.xarray.xr5c7.q)={vdd} v(xcore.xarray.xr5c7.qb)=0
.ic v(xcore.xarray.xr5c8.q)={vdd} v(xcore.xarray.xr5c8.qb)=0 v(xcore.xarray.xr5c9.q)={vdd} v(xcore.xarray.xr5c9.qb)=0 v(xcore.xarray.xr5c10.q)={vdd} v(xcore.xarray.xr5c10.qb)=0 v(xcore.xarray.xr5c11.q)={vdd} v(xcore.xarray.xr5c11.qb)=0
.ic v(xcore.xarray.xr5c12.q)={vdd} v(xcore.xarray.xr5c12.qb)=0 v(xcore.xarray.xr5c13.q)={vdd} v(xcore.xarray.xr5c13.qb)=0 v(xcore.xarray.xr5c14.q)={vdd} v(xcore.xarray.xr5c14.qb)=0 v(xcore.xarray.xr5c15.q)={vdd} v(xcore.xarray.xr5c15.qb)=0
.ic v(xcore.xarray.xr6c0.q)={vdd} v(xcore.xarray.xr6c0.qb)=0 v(xcore.xarray.xr6c1.q)={vdd} v(xcore.xarray.xr6c1.qb)=0 v(xcore.xarray.xr6c2.q)={vdd} v(xcore.xarray.xr6c2.qb)=0 v(xcore.xarray.xr6c3.q)={vdd} v(xcore.xarray.xr6c3.qb)=0
.ic v(xcore.xarray.xr6c4.q)={vdd} v(xcore.xarray.xr6c4.qb)=0 v(xcore.xarray.xr6c5.q)={vdd} v(xcore.xarray.xr6c5.qb)=0 v(xcore.xarray.xr6c6.q)={vdd} v(xcore.xarray.xr6c6.qb)=0 v(xcore.xarray.xr6c7.q)={vdd} v(xcore.xarray.xr6c7.qb)=0
.ic v(xcore.xarray.xr6c8.q)={vdd} v(xcore.xarray.xr6c8.qb)=0 v(xcore.xarray.xr6c9.q)={vdd} v(xcore.xarray.xr6c9.qb)=0 v(xcore.xarray.xr6c10.q)={vdd} v(xcore.xarray.xr6c10.qb)=0 v(xcore.xarray.xr6c11.q)={vdd} v(xcore.xarray.xr6c11.qb)=0
.ic v(xcore.xarray.xr6c12.q)={vdd} v(xcore.xarray.xr6c12.qb)=0 v(xcore.xarray.xr6c13.q)={vdd} v(xcore.xarray.xr6c13.qb)=0 v(xcore.xarray.xr6c14.q)={vdd} v(xcore.xarray.xr6c14.qb)=0 v(xcore.xarray.xr6c15.q)={vdd} v(xcore.xarray.xr6c15.qb)=0
.ic v(xcore.xarray.xr7c0.q)={vdd} v(xcore.xarray.xr7c0.qb)=0 v(xcore.xarray.xr7c1.q)={vdd} v(xcore.xarray.xr7c1.qb)=0 v(xcore.xarray.xr7c2.q)={vdd} v(xcore.xarray.xr7c2.qb)=0 v(xcore.xarray.xr7c3.q)={vdd} v(xcore.xarray.xr7c3.qb)=0
.ic v(xcore.xarray.xr7c4.q)={vdd} v(xcore.xarray.xr7c4.qb)=0 v(xcore.xarray.xr7c5.q)={vdd} v(xcore.xarray.xr7c5.qb)=0 v(xcore.xarray.xr7c6.q)={vdd} v(xcore.xarray.xr7c6.qb)=0 v(xcore.xarray.xr7c7.q)={vdd} v(xcore.xarray.xr7c7.qb)=0
.ic v(xcore.xarray.xr7c8.q)={vdd} v(xcore.xarray.xr7c8.qb)=0 v(xcore.xarray.xr7c9.q)={vdd} v(xcore.xarray.xr7c9.qb)=0 v(xcore.xarray.xr7c10.q)={vdd} v(xcore.xarray.xr7c10.qb)=0 v(xcore.xarray.xr7c11.q)={vdd} v(xcore.xarray.xr7c11.qb)=0
.ic v(xcore.xarray.xr7c12.q)={vdd} v(xcore.xarray.xr7c12.qb)=0 v(xcore.xarray.xr7c13.q)={vdd} v(xcore.xarray.xr7c13.qb)=0 v(xcore.xarray.xr7c14.q)={vdd} v(xcore.xarray.xr7c14.qb)=0 v(xcore.xarray.xr7c15.q)={vdd} v(xcore.xarray.xr7c15.qb)=0
.ic v(xcore.xarray.xr8c0.q)={vdd} v(xcore.xarray.xr8c0.qb)=0 v(xcore.xarray.xr8c1.q)={vdd} v(xcore.xarray.xr8c1.qb)=0 v(xcore.xarray.xr8c2.q)={vdd} v(xcore.xarray.xr8c2.qb)=0 v(xcore.xarray.xr8c3.q)={vdd} v(xcore.xarray.xr8c3.qb)=0
.ic v(xcore.xarray.xr8c4.q)={vdd} v(xcore.xarray.xr8c4.qb)=0 v(xcore.xarray.xr8c5.q)={vdd} v(xcore.xarray.xr8c5.qb)=0 v(xcore.xarray.xr8c6.q)={vdd} v(xcore.xarray.xr8c6.qb)=0 v(xcore.xarray.xr8c7.q)={vdd} v(xcore.xarray.xr8c7.qb)=0
.ic v(xcore.xarray.xr8c8.q)={vdd} v(xcore.xarray.xr8c8.qb)=0 v(xcore.xarray.xr8c9.q)={vdd} v(xcore.xarray.xr8c9.qb)=0 v(xcore.xarray.xr8c10.q)={vdd} v(xcore.xarray.xr8c10.qb)=0 v(xcore.xarray.xr8c11.q)={vdd} v(xcore.xarray.xr8c11.qb)=0
.ic v(xcore.xarray.xr8c12.q)={vdd} v(xcore.xarray.xr8c12.qb)=0 v(xcore.xarray.xr8c13.q)={vdd} v(xcore.xarray.xr8c13.qb)=0 v(xcore.xarray.xr8c14.q)={vdd} v(xcore.xarray.xr8c14.qb)=0 v(xcore.xarray.xr8c15.q)={vdd} v(xcore.xarray.xr8c15.qb)=0
.ic v(xcore.xarray.xr9c0.q)={vdd} v(xcore.xarray.xr9c0.qb)=0 v(xcore.xarray.xr9c1.q)={vdd} v(xcore.xarray.xr9c1.qb)=0 v(xcore.xarray.xr9c2.q)={vdd} v(xcore.xarray.xr9c2.qb)=0 v(xcore.xarray.xr9c3.q)={vdd} v(xcore.xarray.xr9c3.qb)=0
.ic v(xcore.xarray.xr9c4.q)={vdd} v(xcore.xarray.xr9c4.qb)=0 v(xcore.xarray.xr9c5.q)={vdd} v(xcore.xarray.xr9c5.qb)=0 v(xcore.xarray.xr9c6.q)={vdd} v(xcore.xarray.xr9c6.qb)=0 v(xcore.xarray.xr9c7.q)={vdd} v(xcore.xarray.xr9c7.qb)=0
.ic v(xcore.xarray.xr9c8.q)={vdd} v(xcore.xarray.xr9c8.qb)=0 v(xcore.xarray.xr9c9.q)={vdd} v(xcore.xarray.xr9c9.qb)=0 v(xcore.xarray.xr9c10.q)={vdd} v(xcore.xarray.xr9c10.qb)=0 v(xcore.xarray.xr9c11.q)={vdd} v(xcore.xarray.xr9c11.qb)=0
.ic v(xcore.xarray.xr9c12.q)={vdd} v(xcore.xarray.xr9c12.qb)=0 v(xcore.xarray.xr9c13.q)={vdd} v(xcore.xarray.xr9c13.qb)=0 v(xcore.xarray.xr9c14.q)={vdd} v(xcore.xarray.xr9c14.qb)=0 v(xcore.xarray.xr9c15.q)={vdd} v(xcore.xarray.xr9c15.qb)=0
.ic v(xcore.xarray.xr10c0.q)={vdd} v(xcore.xarray.xr10c0.qb)=0 v(xcore.xarray.xr10c1.q)={vdd} v(xcore.xarray.xr10c1.qb)=0 v(xcore.xarray.xr10c2.q)={vdd} v(xcore.xarray.xr10c2.qb)=0 v(xcore.xarray.xr10c3.q)={vdd} v(xcore.xarray.xr10c3.qb)=0
.ic v(xcore.xarray.xr10c4.q)={vdd} v(xcore.xarray.xr10c4.qb)=0 v(xcore.xarray.xr10c5.q)={vdd} v(xcore.xarray.xr10c5.qb)=0 v(xcore.xarray.xr10c6.q)={vdd} v(xcore.xarray.xr10c6.qb)=0 v(xcore.xarray.xr10c7.q)={vdd} v(xcore.xarray.xr10c7.qb)=0
.ic v(xcore.xarray.xr10c8.q)={vdd} v(xcore.xarray.xr10c8.qb)=0 v(xcore.xarray.xr10c9.q)={vdd} v(xcore.xarray.xr10c9.qb)=0 v(xcore.xarray.xr10c10.q)={vdd} v(xcore.xarray.xr10c10.qb)=0 v(xcore.xarray.xr10c11.q)={vdd} v(xcore.xarray.xr10c11.qb)=0
.ic v(xcore.xarray.xr10c12.q)={vdd} v(xcore.xarray.xr10c12.qb)=0 v(xcore.xarray.xr10c13.q)={vdd} v(xcore.xarray.xr10c13.qb)=0 v(xcore.xarray.xr10c14.q)={vdd} v(xcore.xarray.xr10c14.qb)=0 v(xcore.xarray.xr10c15.q)={vdd} v(xcore.xarray.xr10c15.qb)=0
.ic v(xcore.xarray.xr11c0.q)={vdd} v(xcore.xarray.xr11c0.qb)=0 v(xcore.xarray.xr11c1.q)={vdd} v(xcore.xarray.xr11c1.qb)=0 v(xcore.xarray.xr11c2.q)={vdd} v(xcore.xarray.xr11c2.qb)=0 v(xcore.xarray.xr11c3.q)={vdd} v(xcore.xarray.xr11c3.qb)=0
.ic v(xcore.xarray.xr11c4.q)={vdd} v(xcore.xarray.xr11c4.qb)=0 v(xcore.xarray.xr11c5.q)={vdd} v(xcore.xarray.xr11c5.qb)=0 v(xcore.xarray.xr11c6.q)={vdd} v(xcore.xarray.xr11c6.qb)=0 v(xcore.xarray.xr11c7.q)={vdd} v(xcore.xarray.xr11c7.qb)=0
.ic v(xcore.xarray.xr11c8.q)={vdd} v(xcore.xarray.xr11c8.qb)=0 v(xcore.xarray.xr11c9.q)={vdd} v(xcore.xarray.xr11c9.qb)=0 v(xcore.xarray.xr11c10.q)={vdd} v(xcore.xarray.xr11c10.qb)=0 v(xcore.xarray.xr11c11.q)={vdd} v(xcore.xarray.xr11c11.qb)=0
.ic v(xcore.xarray.xr11c12.q)={vdd} v(xcore.xarray.xr11c12.qb)=0 v(xcore.xarray.xr11c13.q)={vdd} v(xcore.xarray.xr11c13.qb)=0 v(xcore.xarray.xr11c14.q)={vdd} v(xcore.xarray.xr11c14.qb)=0 v(xcore.xarray.xr11c15.q)={vdd} v(xcore.xarray.xr11c15.qb)=0
.ic v(xcore.xarray.xr12c0.q)={vdd} v(xcore.xarray.xr12c0.qb)=0 v(xcore.xarray.xr12c1.q)={vdd} v(xcore.xarray.xr12c1.qb)=0 v(xcore.xarray.xr12c2.q)={vdd} v(xcore.xarray.xr12c2.qb)=0 v(xcore.xarray.xr12c3.q)={vdd} v(xcore.xarray.xr12c3.qb)=0
.ic v(xcore.xarray.xr12c4.q)={vdd} v(xcore.xarray.xr12c4.qb)=0 v(xcore.xarray.xr12c5.q)={vdd} v(xcore.xarray.xr12c5.qb)=0 v(xcore.xarray.xr12c6.q)={vdd} v(xcore.xarray.xr12c6.qb)=0 v(xcore.xarray.xr12c7.q)={vdd} v(xcore.xarray.xr12c7.qb)=0
.ic v(xcore.xarray.xr12c8.q)={vdd} v(xcore.xarray.xr12c8.qb)=0 v(xcore.xarray.xr12c9.q)={vdd} v(xcore.xarray.xr12c9.qb)=0 v(xcore.xarray.xr12c10.q)={vdd} v(xcore.xarray.xr12c10.qb)=0 v(xcore.xarray.xr12c11.q)={vdd} v(xcore.xarray.xr12c11.qb)=0
.ic v(xcore.xarray.xr12c12.q)={vdd} v(xcore.xarray.xr12c12.qb)=0 v(xcore.xarray.xr12c13.q)={vdd} v(xcore.xarray.xr12c13.qb)=0 v(xcore.xarray.xr12c14.q)={vdd} v(xcore.xarray.xr12c14.qb)=0 v(xcore.xarray.xr12c15.q)={vdd} v(xcore.xarray.xr12c15.qb)=0
.ic v(xcore.xarray.xr13c0.q)={vdd} v(xcore.xarray.xr13c0.qb)=0 v(xcore.xarray.xr13c1.q)={vdd} v(xcore.xarray.xr13c1.qb)=0 v(xcore.xarray.xr13c2.q)={vdd} v(xcore.xarray.xr13c2.qb)=0 v(xcore.xarray.xr13c3.q)={vdd} v(xcore.xarray.xr13c3.qb)=0
.ic v(xcore.xarray.xr13c4.q)={vdd} v(xcore.xarray.xr13c4.qb)=0 v(xcore.xarray.xr13c5.q)={vdd} v(xcore.xarray.xr13c5.qb)=0 v(xcore.xarray.xr13c6.q)={vdd} v(xcore.xarray.xr13c6.qb)=0 v(xcore.xarray.xr13c7.q)={vdd} v(xcore.xarray.xr13c7.qb)=0
.ic v(xcore.xarray.xr13c8.q)={vdd} v(xcore.xarray.xr13c8.qb)=0 v(xcore.xarray.xr13c9.q)={vdd} v(xcore.xarray.xr13c9.qb)=0 v(xcore.xarray.xr13c10.q)={vdd} v(xcore.xarray.xr13c10.qb)=0 v(xcore.xarray.xr13c11.q)={vdd} v(xcore.xarray.xr13c11.qb)=0
.ic v(xcore.xarray.xr13c12.q)={vdd} v(xcore.xarray.xr13c12.qb)=0 v(xcore.xarray.xr13c13.q)={vdd} v(xcore.xarray.xr13c13.qb)=0 v(xcore.xarray.xr13c14.q)={vdd} v(xcore.xarray.xr13c14.qb)=0 v(xcore.xarray.xr13c15.q)={vdd} v(xcore.xarray.xr13c15.qb)=0
.ic v(xcore.xarray.xr14c0.q)={vdd} v(xcore.xarray.xr14c0.qb)=0 v(xcore.xarray.xr14c1.q)={vdd} v(xcore.xarray.xr14c1.qb)=0 v(xcore.xarray.xr14c2.q)={vdd} v(xcore.xarray.xr14c2.qb)=0 v(xcore.xarray.xr14c3.q)={vdd} v(xcore.xarray.xr14c3.qb)=0
.ic v(xcore.xarray.xr14c4.q)={vdd} v(xcore.xarray.xr14c4.qb)=0 v(xcore.xarray.xr14c5.q)={vdd} v(xcore.xarray.xr14c5.qb)=0 v(xcore.xarray.xr14c6.q)={vdd} v(xcore.xarray.xr14c6.qb)=0 v(xcore.xarray.xr14c7.q)={vdd} v(xcore.xarray.xr14c7.qb)=0
.ic v(xcore.xarray.xr14c8.q)={vdd} v(xcore.xarray.xr14c8.qb)=0 v(xcore.xarray.xr14c9.q)={vdd} v(xcore.xarray.xr14c9.qb)=0 v(xcore.xarray.xr14c10.q)={vdd} v(xcore.xarray.xr14c10.qb)=0 v(xcore.xarray.xr14c11.q)={vdd} v(xcore.xarray.xr14c11.qb)=0
.ic v(xcore.xarray.xr14c12.q)={vdd} v(xcore.xarray.xr14c12.qb)=0 v(xcore.xarray.xr14c13.q)={vdd} v(xcore.xarray.xr14c13.qb)=0 v(xcore.xarray.xr14c14.q)={vdd} v(xcore.xarray.xr14c14.qb)=0 v(xcore.xarray.xr14c15.q)={vdd} v(xcore.xarray.xr14c15.qb)=0
.ic v(xcore.xarray.xr15c0.q)={vdd} v(xcore.xarray.xr15c0.qb)=0 v(xcore.xarray.xr15c1.q)={vdd} v(xcore.xarray.xr15c1.qb)=0 v(xcore.xarray.xr15c2.q)={vdd} v(xcore.xarray.xr15c2.qb)=0 v(xcore.xarray.xr15c3.q)={vdd} v(xcore.xarray.xr15c3.qb)=0
.ic v(xcore.xarray.xr15c4.q)={vdd} v(xcore.xarray.xr15c4.qb)=0 v(xcore.xarray.xr15c5.q)={vdd} v(xcore.xarray.xr15c5.qb)=0 v(xcore.xarray.xr15c6.q)={vdd} v(xcore.xarray.xr15c6.qb)=0 v(xcore.xarray.xr15c7.q)={vdd} v(xcore.xarray.xr15c7.qb)=0
.ic v(xcore.xarray.xr15c8.q)={vdd} v(xcore.xarray.xr15c8.qb)=0 v(xcore.xarray.xr15c9.q)={vdd} v(xcore.xarray.xr15c9.qb)=0 v(xcore.xarray.xr15c10.q)={vdd} v(xcore.xarray.xr15c10.qb)=0 v(xcore.xarray.xr15c11.q)={vdd} v(xcore.xarray.xr15c11.qb)=0
.ic v(xcore.xarray.xr15c12.q)={vdd} v(xcore.xarray.xr15c12.qb)=0 v(xcore.xarray.xr15c13.q)={vdd} v(xcore.xarray.xr15c13.qb)=0 v(xcore.xarray.xr15c14.q)={vdd} v(xcore.xarray.xr15c14.qb)=0 v(xcore.xarray.xr15c15.q)={vdd} v(xcore.xarray.xr15c15.qb)=0
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd} v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd} v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}

.option method=gear reltol=1e-4
.save v(vdd) v(pren) v(wl3) v(bl15) v(blb15) v(pdone) v(wlup) v(wldn) v(xcore.xarray.xr3c15.q) v(xcore.xarray.xr3c15.qb)
.tran 10p 8n

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let trip = 0.4 * supply
set half = "$&half"
set trip = "$&trip"

* discharge: row 3 wordline at half the supply to BL15 at the read detector's trip, 0.4 VDD
meas tran wl_rise when v(wl3)=$half rise=1
meas tran bl15_trip when v(bl15)=$trip fall=1
if length(wl_rise) = 1 & length(bl15_trip) = 1
  let t_discharge_ns = (bl15_trip - wl_rise) * 1e9
  echo "t_discharge_ns = $&t_discharge_ns"
else
  echo "core: BL15 never reached the read detector's trip"
  quit 1
end

* the read leaves the cell as it was, and BLB15 high
let last = length(v(wl3)) - 1
let flipped = 0
if v(xcore.xarray.xr3c15.q)[last] gt v(xcore.xarray.xr3c15.qb)[last]
  let flipped = 1
end
let blb15_mv = v(blb15)[last] * 1000
echo "read_flips = $&flipped"
echo "blb15_end_mv = $&blb15_mv"
.endc
.end
