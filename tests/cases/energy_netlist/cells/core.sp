* a core of two blocks
.include leaf.sp

.subckt core BL VDD VDDP VSS
xarray BL VDD VSS array
xprerow BL VDDP VSS prerow
.ends core
