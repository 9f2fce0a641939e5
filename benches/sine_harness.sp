* sinusoidal supply harness

* supply: 0.75 to 1.32 V at 700 kHz. It ramps up from 0 V in 5 ns and holds VDD through
* power-on and wake, as in every other bench; once Ready is up the client sets the sine's
* start, and the sine leaves VDD rising at the phase where it passes through VDD, with no
* step in level
.param vlow=0.75 vhigh=1.32 fsupply=700k
.param vmean={(vlow + vhigh) / 2} vamp={(vhigh - vlow) / 2}
.param phasestart={asin((vdd - vmean) / vamp)}
vsinestart sinestart 0 1
bsource source 0 v = time < 5n ? {vdd} * time / 5n : (time < v(sinestart) ? {vdd} :
+ {vmean} + {vamp} * sin({6.283185307179586 * fsupply} * (time - v(sinestart)) + {phasestart}))

* source impedance
* 2 ohm stands for the domain regulator's output and the package lead; 200 pF is the
* always-on domain's own decoupling. Their 0.4 ns time constant leaves the 700 kHz swing
* whole, and a 1 pC access (every bitline precharged) dips VDD by about 5 mV
rsource source vdd 2
cdecouple vdd 0 200p

* client: the control section runs the program (build/programs/sine/sine_client.ctl),
* setting these sources with alter and waiting for the macro's answers. A setting is the
* client's intent, 0 or VDD; the driver chain below puts it on the macro's pins at the
* instantaneous supply
vsetrr setrr 0 0
vsetwr setwr 0 0
vsetpd setpd 0 0
vsetclken setclken 0 {vdd}
vseta3 seta3 0 0
vseta2 seta2 0 0
vseta1 seta1 0 0
vseta0 seta0 0 0
vsetd15 setd15 0 0
vsetd14 setd14 0 0
vsetd13 setd13 0 0
vsetd12 setd12 0 0
vsetd11 setd11 0 0
vsetd10 setd10 0 0
vsetd9 setd9 0 0
vsetd8 setd8 0 0
vsetd7 setd7 0 0
vsetd6 setd6 0 0
vsetd5 setd5 0 0
vsetd4 setd4 0 0
vsetd3 setd3 0 0
vsetd2 setd2 0 0
vsetd1 setd1 0 0
vsetd0 setd0 0 0
aclientin [setrr setwr setpd setclken seta3 seta2 seta1 seta0 setd15 setd14 setd13 setd12 setd11 setd10 setd9 setd8 setd7 setd6 setd5 setd4 setd3 setd2 setd1 setd0]
+ [drr dwr dpd dclken da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] clientin
.model clientin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* requests follow address and data by 0.3 ns; PD falls 1 ns after the CLK edge it waits for
arrdelay drr drrd requestdelay
awrdelay dwr dwrd requestdelay
.model requestdelay d_buffer(rise_delay=0.3n fall_delay=0.3n)
apddelay dpd dpdd pddelay
.model pddelay d_buffer(rise_delay=1n fall_delay=1n)

* free-running 16 MHz clock, gated as in the other benches' harness
vclockcontrol clockcontrol 0 0
aclock clockcontrol dclk clockoscillator
.model clockoscillator d_osc(cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p)
aclockinvert dclk dclkb clockinverter
.model clockinverter d_inverter(rise_delay=1p fall_delay=1p)
aclocklatch dclken dclkb null null dclkenl null clocklatch
.model clocklatch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aclockgate [dclk dclkenl] dclkg clockgate
.model clockgate d_and(rise_delay=1p fall_delay=1p)

* drivers: each setting becomes a 0 to 1 level with 100 ps edges, is scaled to the
* instantaneous supply and drives its pin through a kit buffer on that supply
adrive [drrd dwrd dpdd dclkg da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [lrr lwr lpd lclk la3 la2 la1 la0 ld15 ld14 ld13 ld12 ld11 ld10 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] driver
.model driver dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bscalerr inrr 0 v = v(lrr) * v(vdd)
bscalewr inwr 0 v = v(lwr) * v(vdd)
bscalepd inpd 0 v = v(lpd) * v(vdd)
bscaleclk inclk 0 v = v(lclk) * v(vdd)
bscalea3 ina3 0 v = v(la3) * v(vdd)
bscalea2 ina2 0 v = v(la2) * v(vdd)
bscalea1 ina1 0 v = v(la1) * v(vdd)
bscalea0 ina0 0 v = v(la0) * v(vdd)
bscaled15 ind15 0 v = v(ld15) * v(vdd)
bscaled14 ind14 0 v = v(ld14) * v(vdd)
bscaled13 ind13 0 v = v(ld13) * v(vdd)
bscaled12 ind12 0 v = v(ld12) * v(vdd)
bscaled11 ind11 0 v = v(ld11) * v(vdd)
bscaled10 ind10 0 v = v(ld10) * v(vdd)
bscaled9 ind9 0 v = v(ld9) * v(vdd)
bscaled8 ind8 0 v = v(ld8) * v(vdd)
bscaled7 ind7 0 v = v(ld7) * v(vdd)
bscaled6 ind6 0 v = v(ld6) * v(vdd)
bscaled5 ind5 0 v = v(ld5) * v(vdd)
bscaled4 ind4 0 v = v(ld4) * v(vdd)
bscaled3 ind3 0 v = v(ld3) * v(vdd)
bscaled2 ind2 0 v = v(ld2) * v(vdd)
bscaled1 ind1 0 v = v(ld1) * v(vdd)
bscaled0 ind0 0 v = v(ld0) * v(vdd)
xdriverr rr inrr vdd 0 sg13g2_buf_1
xdrivewr wr inwr vdd 0 sg13g2_buf_1
xdrivepd pd inpd vdd 0 sg13g2_buf_1
xdriveclk clk inclk vdd 0 sg13g2_buf_1
xdrivea3 a3 ina3 vdd 0 sg13g2_buf_1
xdrivea2 a2 ina2 vdd 0 sg13g2_buf_1
xdrivea1 a1 ina1 vdd 0 sg13g2_buf_1
xdrivea0 a0 ina0 vdd 0 sg13g2_buf_1
xdrived15 d15 ind15 vdd 0 sg13g2_buf_1
xdrived14 d14 ind14 vdd 0 sg13g2_buf_1
xdrived13 d13 ind13 vdd 0 sg13g2_buf_1
xdrived12 d12 ind12 vdd 0 sg13g2_buf_1
xdrived11 d11 ind11 vdd 0 sg13g2_buf_1
xdrived10 d10 ind10 vdd 0 sg13g2_buf_1
xdrived9 d9 ind9 vdd 0 sg13g2_buf_1
xdrived8 d8 ind8 vdd 0 sg13g2_buf_1
xdrived7 d7 ind7 vdd 0 sg13g2_buf_1
xdrived6 d6 ind6 vdd 0 sg13g2_buf_1
xdrived5 d5 ind5 vdd 0 sg13g2_buf_1
xdrived4 d4 ind4 vdd 0 sg13g2_buf_1
xdrived3 d3 ind3 vdd 0 sg13g2_buf_1
xdrived2 d2 ind2 vdd 0 sg13g2_buf_1
xdrived1 d1 ind1 vdd 0 sg13g2_buf_1
xdrived0 d0 ind0 vdd 0 sg13g2_buf_1

* decisions: the client's waits compare each acknowledge with half the instantaneous supply
bhalfra halfra 0 v = v(ra) - 0.5 * v(vdd)
bhalfwa halfwa 0 v = v(wa) - 0.5 * v(vdd)

* the macro: its sequencer's model starts in its off state and, with PD low, wakes as the
* supply comes up: weak step, E2 strong step, E5 Ready
xw q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa ready
+ a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rr wr pd clk vdd 0 wattsi

* loads: one logic gate on every output, on the same swinging supply
xloadq0 loadq0 q0 vdd 0 sg13g2_inv_1
xloadq1 loadq1 q1 vdd 0 sg13g2_inv_1
xloadq2 loadq2 q2 vdd 0 sg13g2_inv_1
xloadq3 loadq3 q3 vdd 0 sg13g2_inv_1
xloadq4 loadq4 q4 vdd 0 sg13g2_inv_1
xloadq5 loadq5 q5 vdd 0 sg13g2_inv_1
xloadq6 loadq6 q6 vdd 0 sg13g2_inv_1
xloadq7 loadq7 q7 vdd 0 sg13g2_inv_1
xloadq8 loadq8 q8 vdd 0 sg13g2_inv_1
xloadq9 loadq9 q9 vdd 0 sg13g2_inv_1
xloadq10 loadq10 q10 vdd 0 sg13g2_inv_1
xloadq11 loadq11 q11 vdd 0 sg13g2_inv_1
xloadq12 loadq12 q12 vdd 0 sg13g2_inv_1
xloadq13 loadq13 q13 vdd 0 sg13g2_inv_1
xloadq14 loadq14 q14 vdd 0 sg13g2_inv_1
xloadq15 loadq15 q15 vdd 0 sg13g2_inv_1
xloadra loadra ra vdd 0 sg13g2_inv_1
xloadwa loadwa wa vdd 0 sg13g2_inv_1
xloadready loadready ready vdd 0 sg13g2_inv_1
