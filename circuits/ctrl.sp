.subckt ctrl clk en bias_ok v dout ready int_rst int_rstb vdd vss

* input pins
xcclk clk vss cparasitic c=5f
* 5f: one clock-tree buffer input plus about 20 um of wire
xcen en vss cparasitic c=2f
xcbias bias_ok vss cparasitic c=2f
xcv v vss cparasitic c=2f
* 2f: one gate input plus a short wire

* logic
* one threshold at mid-supply, no unknown band: an unknown on clk counts as two rising
* edges in the logic and would clock every register twice
ain [clk en bias_ok v] [clk_d en_d bias_ok_d v_d] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
actl [clk_d en_d bias_ok_d v_d] [dout_d ready_d int_rst_d] dsm_ctrl_cosim
* 0.5 ns ramps into the buffer gates, which restore sharp edges
aout [dout_d ready_d int_rst_d ~int_rst_d] [dout_g ready_g int_rst_g int_rstb_g] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.5n t_fall=0.5n)

* dout buffer
xmdn1 dout_m dout_g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdp1 dout_m dout_g vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* 0.3u/0.7u: fanout 3.4 into the output stage
xmdn2 dout dout_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdp2 dout dout_m vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* 1u/2.4u: 50 fF in 0.24 ns at ss_cold, margin on the 1 ns edge for wire

* ready buffer
xmrn1 ready_m ready_g vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrp1 ready_m ready_g vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* 0.3u/0.7u: fanout 3.4 into the output stage
xmrn2 ready ready_m vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrp2 ready ready_m vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
* 1u/2.4u: 50 fF in 0.24 ns at ss_cold, margin on the 1 ns edge for wire

* int_rst buffer: en low forces the reset in transistors, so it holds at the operating point,
* where the logic's outputs are not yet evaluated
xmen1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmen2 enb en vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1
* 0.3u/0.7u: drives two gates
xmin1 int_rst_m int_rst_g vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmin3 int_rst_m enb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xmip1 int_rst_m int_rst_g int_rst_s vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmip3 int_rst_s enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* nor: 0.8u nmos, two 4u pmos in series for the inverter's pull-up strength
xmin2 int_rst int_rst_m vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmip2 int_rst int_rst_m vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4
* 3u/7u: 200 fF in 0.30 ns at ss_cold, margin on the 1 ns edge for wire

* int_rstb buffer: nand with en, the mirror of the nor above
xmjn1 int_rstb_m int_rstb_g int_rstb_s vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmjn3 int_rstb_s en vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xmjp1 int_rstb_m int_rstb_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmjp3 int_rstb_m en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* nand: two 1.6u nmos in series, 2u pmos each
xmjn2 int_rstb int_rstb_m vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmjp2 int_rstb int_rstb_m vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4
* 3u/7u: 200 fF in 0.30 ns at ss_cold, margin on the 1 ns edge for wire

.ends ctrl
