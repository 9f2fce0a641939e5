* a macro whose core file is missing
.include core.sp

.subckt wattsi A Y VDD VSS
xheader VDDP HW_EN HS_EN VDD VSS header
.ends
