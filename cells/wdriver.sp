* write drivers

.subckt wdriver BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 WE VDDP VSS

* write enable buffer, driven from the column-0 side
XNW0 write_bar WE VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ first stage, fanout about 4
XPW0 write_bar WE VDDP VDDP sg13_lv_pmos w=0.80u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNW1 write write_bar VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ drives 16 stack foots and the line
XPW1 write write_bar VDDP VDDP sg13_lv_pmos w=3.00u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ rise sets the start of the drive
* 16 foots of 1.5 um gate (1.9 fF each) plus 56 um of metal 1 at 0.2 fF/um
XCWwrite write VSS cparasitic c=11.2f

* column 0
XND0a data_bar0 D0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ data buffer, drives one 1.5 um gate and the next stage
XPD0a data_bar0 D0 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND0b data0 data_bar0 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD0b data0 data_bar0 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL0 BL0 data_bar0 foot0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ D=0 pulls BL; the stack of two 1.5 um sinks 3.3 to 3.9 x the cell read current over the corners (0.9 to 4.2 kohm on)
XNR0 BLB0 data0 foot0 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ D=1 pulls BLB
XNE0 foot0 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ one foot per column: only one side conducts at a time

* column 1
XND1a data_bar1 D1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD1a data_bar1 D1 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND1b data1 data_bar1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD1b data1 data_bar1 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL1 BL1 data_bar1 foot1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR1 BLB1 data1 foot1 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE1 foot1 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 2
XND2a data_bar2 D2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD2a data_bar2 D2 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND2b data2 data_bar2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD2b data2 data_bar2 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL2 BL2 data_bar2 foot2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR2 BLB2 data2 foot2 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE2 foot2 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 3
XND3a data_bar3 D3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD3a data_bar3 D3 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND3b data3 data_bar3 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD3b data3 data_bar3 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL3 BL3 data_bar3 foot3 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR3 BLB3 data3 foot3 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE3 foot3 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 4
XND4a data_bar4 D4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD4a data_bar4 D4 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND4b data4 data_bar4 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD4b data4 data_bar4 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL4 BL4 data_bar4 foot4 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR4 BLB4 data4 foot4 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE4 foot4 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 5
XND5a data_bar5 D5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD5a data_bar5 D5 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND5b data5 data_bar5 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD5b data5 data_bar5 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL5 BL5 data_bar5 foot5 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR5 BLB5 data5 foot5 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE5 foot5 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 6
XND6a data_bar6 D6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD6a data_bar6 D6 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND6b data6 data_bar6 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD6b data6 data_bar6 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL6 BL6 data_bar6 foot6 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR6 BLB6 data6 foot6 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE6 foot6 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 7
XND7a data_bar7 D7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD7a data_bar7 D7 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND7b data7 data_bar7 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD7b data7 data_bar7 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL7 BL7 data_bar7 foot7 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR7 BLB7 data7 foot7 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE7 foot7 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 8
XND8a data_bar8 D8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD8a data_bar8 D8 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND8b data8 data_bar8 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD8b data8 data_bar8 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL8 BL8 data_bar8 foot8 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR8 BLB8 data8 foot8 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE8 foot8 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 9
XND9a data_bar9 D9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD9a data_bar9 D9 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND9b data9 data_bar9 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD9b data9 data_bar9 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL9 BL9 data_bar9 foot9 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR9 BLB9 data9 foot9 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE9 foot9 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 10
XND10a data_bar10 D10 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD10a data_bar10 D10 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND10b data10 data_bar10 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD10b data10 data_bar10 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL10 BL10 data_bar10 foot10 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR10 BLB10 data10 foot10 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE10 foot10 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 11
XND11a data_bar11 D11 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD11a data_bar11 D11 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND11b data11 data_bar11 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD11b data11 data_bar11 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL11 BL11 data_bar11 foot11 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR11 BLB11 data11 foot11 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE11 foot11 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 12
XND12a data_bar12 D12 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD12a data_bar12 D12 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND12b data12 data_bar12 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD12b data12 data_bar12 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL12 BL12 data_bar12 foot12 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR12 BLB12 data12 foot12 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE12 foot12 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 13
XND13a data_bar13 D13 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD13a data_bar13 D13 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND13b data13 data_bar13 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD13b data13 data_bar13 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL13 BL13 data_bar13 foot13 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR13 BLB13 data13 foot13 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE13 foot13 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 14
XND14a data_bar14 D14 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD14a data_bar14 D14 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND14b data14 data_bar14 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD14b data14 data_bar14 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL14 BL14 data_bar14 foot14 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR14 BLB14 data14 foot14 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE14 foot14 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* column 15
XND15a data_bar15 D15 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD15a data_bar15 D15 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XND15b data15 data_bar15 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPD15b data15 data_bar15 VDDP VDDP sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL15 BL15 data_bar15 foot15 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNR15 BLB15 data15 foot15 VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNE15 foot15 write VSS VSS sg13_lv_nmos w=1.50u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends wdriver
