* wattsi
.include core.sp
.include wdriver.sp
.include outlatch.sp
.include celem.sp
.include ctree.sp
.include ctrl.sp
.include decoder.sp
.include header.sp
.include iso.sp
.include seq.sp

.subckt wattsi Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RA WA READY
+ A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RR WR PD CLK VDD VSS

* always-on: sequencer and header
xseq HW_EN HS_EN ISO INIT READY CLK PD PDONEO RR WR RA WA VDD VSS seq
xheader VDDP HW_EN HS_EN VDD VSS header

* array, precharge row and far-end sense
xcore PDONE WLUP WLDN
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREN VDD VDDP VSS core

* row decoder and wordline clamps
xdecoder WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ A0 A1 A2 A3 WLEN ISO VDDP VSS decoder

* write drivers
xwdriver BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE VDDP VSS wdriver

* output latches and column detectors
xoutlatch QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15
+ BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE INIT VDDP VSS outlatch

* completion trees
xctree ALLB QUIET WOK WBADB
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15
+ GOOD0 GOOD1 GOOD2 GOOD3 GOOD4 GOOD5 GOOD6 GOOD7 GOOD8 GOOD9 GOOD10 GOOD11 GOOD12 GOOD13 GOOD14 GOOD15
+ BAD0 BAD1 BAD2 BAD3 BAD4 BAD5 BAD6 BAD7 BAD8 BAD9 BAD10 BAD11 BAD12 BAD13 BAD14 BAD15
+ VDDP VSS ctree

* controller
xctrl PREN WLEN WE RE RAI WAI RR WR PDONE ALLB QUIET WOK WBADB WLUP WLDN INIT VDDP VSS ctrl

* isolation to the always-on side
xiso Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RA WA PDONEO
+ QI0 QI1 QI2 QI3 QI4 QI5 QI6 QI7 QI8 QI9 QI10 QI11 QI12 QI13 QI14 QI15 RAI WAI PDONE ISO VDD VSS iso
.ends
