* bench harness

* supplies: the loads have their own, so that VDD is the macro's alone
* power-on: both ramp up from 0 V in 5 ns, so that the operating point is that of an
* unpowered circuit, which always converges (doc/design-notes.md)
vdd vdd 0 pwl(0 0 5n {vdd})
vload vload 0 pwl(0 0 5n {vdd})

* client: the control section of the deck runs the program (build/programs/NAME/client.ctl),
* setting these sources with alter and waiting for the macro's answers; each setting
* passes through a bridge that gives it a 100 ps edge and its delay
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

* free-running 16 MHz clock, digital so that it sets no analog breakpoints while it is
* gated off; the enable passes only while the clock is low, so the gate gives no runt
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

* drivers: 100 ps edges behind 2 kohm, about a small logic gate's output
adrive [drrd dwrd dpdd dclkg da3 da2 da1 da0 dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [srr swr spd sclk sa3 sa2 sa1 sa0 sd15 sd14 sd13 sd12 sd11 sd10 sd9 sd8 sd7 sd6 sd5 sd4 sd3 sd2 sd1 sd0] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rrr srr rr 2k
rwr swr wr 2k
rpd spd pd 2k
rclk sclk clk 2k
ra3 sa3 a3 2k
ra2 sa2 a2 2k
ra1 sa1 a1 2k
ra0 sa0 a0 2k
rd15 sd15 d15 2k
rd14 sd14 d14 2k
rd13 sd13 d13 2k
rd12 sd12 d12 2k
rd11 sd11 d11 2k
rd10 sd10 d10 2k
rd9 sd9 d9 2k
rd8 sd8 d8 2k
rd7 sd7 d7 2k
rd6 sd6 d6 2k
rd5 sd5 d5 2k
rd4 sd4 d4 2k
rd3 sd3 d3 2k
rd2 sd2 d2 2k
rd1 sd1 d1 2k
rd0 sd0 d0 2k

* the macro: its sequencer's model starts in its off state and, with PD low, wakes as the
* supply comes up: weak step, E2 strong step, E5 Ready
xw q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ra wa ready
+ a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 rr wr pd clk vdd 0 wattsi

* loads: one logic gate on every output
xloadq0 loadq0 q0 vload 0 sg13g2_inv_1
xloadq1 loadq1 q1 vload 0 sg13g2_inv_1
xloadq2 loadq2 q2 vload 0 sg13g2_inv_1
xloadq3 loadq3 q3 vload 0 sg13g2_inv_1
xloadq4 loadq4 q4 vload 0 sg13g2_inv_1
xloadq5 loadq5 q5 vload 0 sg13g2_inv_1
xloadq6 loadq6 q6 vload 0 sg13g2_inv_1
xloadq7 loadq7 q7 vload 0 sg13g2_inv_1
xloadq8 loadq8 q8 vload 0 sg13g2_inv_1
xloadq9 loadq9 q9 vload 0 sg13g2_inv_1
xloadq10 loadq10 q10 vload 0 sg13g2_inv_1
xloadq11 loadq11 q11 vload 0 sg13g2_inv_1
xloadq12 loadq12 q12 vload 0 sg13g2_inv_1
xloadq13 loadq13 q13 vload 0 sg13g2_inv_1
xloadq14 loadq14 q14 vload 0 sg13g2_inv_1
xloadq15 loadq15 q15 vload 0 sg13g2_inv_1
xloadra loadra ra vload 0 sg13g2_inv_1
xloadwa loadwa wa vload 0 sg13g2_inv_1
xloadready loadready ready vload 0 sg13g2_inv_1
