* power header
.subckt header VDDP HW_EN HS_EN VDD VSS

* gate drivers
* The strong driver's gate pull-down is only 1 um, so the 96 um device turns
* on gradually and softens whatever step VDDP still takes.
XPWDRV weak_gate HW_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWDRV weak_gate HW_EN VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPSDRV strong_gate HS_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNSDRV strong_gate HS_EN VSS VSS sg13_lv_nmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* weak step
* 6/0.3 gives 0.54 mA into an empty VDDP at tt 1.2 V and 0.82 mA at ff 1.32 V 0 C,
* under the 1 mA inrush limit. At L = 0.3 the current spreads 2.5x from ss
* 1.08 V to ff 1.32 V, against 3x at minimum length.
XPWEAK VDDP weak_gate VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u

* strong step
* 96/0.15 is 24 ohm at tt 1.2 V (2.3 kohm um): 58 mV, under 5 %, at a 2.4 mA peak.
* L = 0.15 rather than 0.13 halves the off current per um (ff 1.32 V 70 C:
* 1.3 against 2.5 nA/um), so the header leaks about 0.1 uA in power-down.
XPSTRONG VDDP strong_gate VDD VDD sg13_lv_pmos w=96u l=0.15u ng=24 ad=16.32p as=17.68p pd=104.16u ps=112.84u

* decoupling
* 800 um2 of thin gate oxide, about 10 pF: it holds VDDP within 50 mV (4 %) over
* an estimated 0.5 pC event (precharging every bitline), and with about 3 pF of periphery it
* charges in one CLK period through the weak step at ss 1.08 V. L = 4 um keeps
* the channel's time constant near 60 ps (estimated from the sheet resistance
* of the inverted channel, about 3.6 kohm/sq).
XNDECAP VSS VDDP VSS VSS sg13_lv_nmos w=200u l=4u ng=20 ad=34p as=37.4p pd=206.8u ps=227.48u

.ends header
