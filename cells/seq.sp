* power sequencer
.subckt seq HW_EN HS_EN ISO INIT READY CLK PD PDONE RR WR RA WA VDD VSS

* input buffers
* Each pin sees one kit buffer, the load that the synthesised sequencer's
* first gate puts on it.
XBCLK clk_buf CLK VDD VSS sg13g2_buf_1
XBPD pd_buf PD VDD VSS sg13g2_buf_1
XBPDONE pdone_buf PDONE VDD VSS sg13g2_buf_1
XBRR rr_buf RR VDD VSS sg13g2_buf_1
XBWR wr_buf WR VDD VSS sg13g2_buf_1
XBRA ra_buf RA VDD VSS sg13g2_buf_1
XBWA wa_buf WA VDD VSS sg13g2_buf_1

* logic
* rtl/seq.sv through its one-vector wrapper; the first node of each vector is
* its most significant bit. The bridges switch at VDD/2 with 20 ps of delay,
* the logic adds 10 ps and the outputs have 50 ps edges; XSPICE's 1 ns
* defaults would add 3 ns to every path. The model takes the first place among
* irreversible models, so that ngspice advances it only on accepted time points.
ABRIDGEIN [clk_buf pd_buf pdone_buf rr_buf wr_buf ra_buf wa_buf]
+ [clk_d pd_d pdone_d rr_d wr_d ra_d wa_d] seq_adc
ALOGIC [clk_d pd_d pdone_d rr_d wr_d ra_d wa_d] [hw_en_n_d hs_en_n_d iso_n_d init_n_d ready_d] seq_logic
* the header enables, ISO and INIT leave the wrapper inverted (rtl/seq_cosim.sv), so that
* the model's all-zero outputs before its first evaluation are a state of its wake:
* header on, ISO and INIT high, Ready low
AHWENINV hw_en_n_d hw_en_d seq_inv
AHSENINV hs_en_n_d hs_en_d seq_inv
AISOINV iso_n_d iso_d seq_inv
AINITINV init_n_d init_d seq_inv
.model seq_inv d_inverter(rise_delay=1p fall_delay=1p)
ABRIDGEOUT [hw_en_d hs_en_d iso_d init_d ready_d] [hw_en_a hs_en_a iso_a init_a ready_a] seq_dac
.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model seq_logic d_cosim simulation="$ROOT/build/seq_cosim.so" delay=10p irreversible=1
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* output drivers
* INIT reaches about 20 gates in the controller and 16 output latches with
* their wire (about 100 fF), so it takes the 4x buffer. ISO reaches 16
* wordline clamps and the isolation block (about 50 fF); the enables, a gate
* driver each; READY, a pin.
XBHWEN HW_EN hw_en_a VDD VSS sg13g2_buf_2
XBHSEN HS_EN hs_en_a VDD VSS sg13g2_buf_2
XBISO ISO iso_a VDD VSS sg13g2_buf_2
XBINIT INIT init_a VDD VSS sg13g2_buf_4
XBREADY READY ready_a VDD VSS sg13g2_buf_2

.ends seq
