* isolation gates
.subckt iso Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RA WA PDONEO QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15 RAI WAI PDONEI ISO VDD VSS

* isolation enable
* One inverter drives all 19 gates (about 23 fF) and the wire that reaches
* them, estimated as 100 um of Metal2 at 0.2 fF/um.
XPISO iso_b ISO VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNISO iso_b ISO VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCWISO iso_b VSS cparasitic c=20f

* gates
* Each output is NAND2(input, iso_b) and an inverter. While ISO is high the
* NAND pull-down is cut at iso_b, so an input floating with VDDP draws no
* current. The inverters use L = 0.15 um to halve their PMOS leakage in
* power-down, when every output is low; 0.8/0.4 is enough for a pin or the
* sequencer's input buffer (under 10 fF).
XPAq0 q0_b QI0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq0 q0_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq0 q0_b QI0 q0_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq0 q0_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq0 Q0 q0_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq0 Q0 q0_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq1 q1_b QI1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq1 q1_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq1 q1_b QI1 q1_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq1 q1_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq1 Q1 q1_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq1 Q1 q1_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq2 q2_b QI2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq2 q2_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq2 q2_b QI2 q2_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq2 q2_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq2 Q2 q2_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq2 Q2 q2_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq3 q3_b QI3 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq3 q3_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq3 q3_b QI3 q3_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq3 q3_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq3 Q3 q3_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq3 Q3 q3_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq4 q4_b QI4 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq4 q4_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq4 q4_b QI4 q4_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq4 q4_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq4 Q4 q4_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq4 Q4 q4_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq5 q5_b QI5 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq5 q5_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq5 q5_b QI5 q5_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq5 q5_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq5 Q5 q5_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq5 Q5 q5_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq6 q6_b QI6 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq6 q6_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq6 q6_b QI6 q6_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq6 q6_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq6 Q6 q6_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq6 Q6 q6_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq7 q7_b QI7 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq7 q7_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq7 q7_b QI7 q7_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq7 q7_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq7 Q7 q7_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq7 Q7 q7_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq8 q8_b QI8 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq8 q8_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq8 q8_b QI8 q8_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq8 q8_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq8 Q8 q8_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq8 Q8 q8_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq9 q9_b QI9 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq9 q9_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq9 q9_b QI9 q9_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq9 q9_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq9 Q9 q9_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq9 Q9 q9_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq10 q10_b QI10 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq10 q10_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq10 q10_b QI10 q10_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq10 q10_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq10 Q10 q10_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq10 Q10 q10_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq11 q11_b QI11 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq11 q11_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq11 q11_b QI11 q11_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq11 q11_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq11 Q11 q11_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq11 Q11 q11_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq12 q12_b QI12 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq12 q12_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq12 q12_b QI12 q12_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq12 q12_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq12 Q12 q12_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq12 Q12 q12_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq13 q13_b QI13 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq13 q13_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq13 q13_b QI13 q13_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq13 q13_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq13 Q13 q13_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq13 Q13 q13_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq14 q14_b QI14 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq14 q14_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq14 q14_b QI14 q14_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq14 q14_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq14 Q14 q14_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq14 Q14 q14_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAq15 q15_b QI15 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBq15 q15_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAq15 q15_b QI15 q15_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBq15 q15_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOq15 Q15 q15_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOq15 Q15 q15_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAra ra_b RAI VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBra ra_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAra ra_b RAI ra_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBra ra_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOra RA ra_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOra RA ra_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPAwa wa_b WAI VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBwa wa_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNAwa wa_b WAI wa_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBwa wa_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOwa WA wa_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOwa WA wa_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

XPApdone pdone_b PDONEI VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPBpdone pdone_b iso_b VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNApdone pdone_b PDONEI pdone_s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNBpdone pdone_s iso_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPOpdone PDONEO pdone_b VDD VDD sg13_lv_pmos w=0.8u l=0.15u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNOpdone PDONEO pdone_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

.ends iso
