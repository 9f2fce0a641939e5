* leaf cell
.subckt array BL VDD VSS
.ends array

.subckt prerow BL VDDP VSS
.ends prerow
