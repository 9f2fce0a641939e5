* wattsi review: trips at ss-70c
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.temp 70
.param vdd=0.75
* outlatch trip points
