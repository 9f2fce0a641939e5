* power header
.subckt header VDDP HW_EN HS_EN VDD VSS

* gate drivers
* The strong driver's gate pull-down is only 1 um, so the 320 um device turns
* on gradually and softens whatever step VDDP still takes.
XPWDRV weak_gate HW_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNWDRV weak_gate HW_EN VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPSDRV strong_gate HS_EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNSDRV strong_gate HS_EN VSS VSS sg13_lv_nmos w=1u l=0.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* weak step
* 6/0.3 gives 0.50 mA into an empty VDDP at tt 1.2 V and 0.76 mA at ff 1.32 V 0 C,
* under the 1 mA inrush limit. At L = 0.3 the current spreads 2.5x from ss
* 1.08 V to ff 1.32 V, against 3x at minimum length.
XPWEAK VDDP weak_gate VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u

* strong step
* Sized at 0.75 V, where the PMOS is weakest: 96/0.15 dropped 11 % at fs 0.75 V 0 C
* under the 470 ohm peak load, 320/0.2 drops 3.9 %, and 1.7 % at ff 1.32 V 70 C.
* L = 0.2 rather than 0.15 cuts the off current per um by half again (ff 1.32 V
* 70 C: 0.45 against 1.0 nA/um), so the header leaks about 0.14 uA in power-down.
XPSTRONG VDDP strong_gate VDD VDD sg13_lv_pmos w=320u l=0.2u ng=80 ad=54.4p as=55.76p pd=347.2u ps=355.88u

* decoupling
* 800 um2 of thin gate oxide, about 10 pF: it holds VDDP within 50 mV (4 %) over
* an estimated 0.5 pC event (precharging every bitline), and with about 3 pF of periphery it
* charges in one CLK period through the weak step at ss 1.08 V. L = 4 um keeps
* the channel's time constant near 60 ps (estimated from the sheet resistance
* of the inverted channel, about 3.6 kohm/sq).
XNDECAP VSS VDDP VSS VSS sg13_lv_nmos w=200u l=4u ng=20 ad=34p as=37.4p pd=206.8u ps=227.48u

.ends header
