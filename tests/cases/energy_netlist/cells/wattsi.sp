* a two-block macro for the energy netlist tests
.include core.sp

.subckt logic A Y VDDP VSS
.ends logic

.subckt header VDDP VDD VSS
.ends header

.subckt wattsi A Y VDD VSS
xheader VDDP HW_EN HS_EN VDD VSS header
xcore BL VDD VDDP VSS
+ core
xlogic A Y VDDP VSS logic
.model seq_logic d_cosim simulation="$ROOT/build/seq_cosim.so"
.ends
