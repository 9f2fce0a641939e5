* run at ss, 0.75 V, 0 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 0
.include cells.spice
