* Control logic in the loop
* ctrl runs in Icarus through d_cosim. Its inputs come from sources through adc_bridges. Ready and
* the code leave through dac_bridges into one sg13g2_buf_1 per bit on vdd, which drives the code
* pin, and the biquad's code and enable end in their dac_bridges. Before this file the deck sets
* the parameters t_release, t_load and code_new.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param t_code_in={t_load - 100n}

* biquad settings, loaded with the code
* The biquad is not in the deck yet, so its inputs are tied to first-order mode.
.param biquad_code_tie=26 biquad_enable_tie=0

* clock, reset, load and the new settings
* The reset falls before the first clock edge, so no edge sees the shim's initial state.
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 {t_release} 0 {t_release + 100p} {vdd})
vload load_source 0 pwl(0 0 {t_load} 0 {t_load + 100p} {vdd} {t_load + 10n} {vdd} {t_load + 10.1n} 0)
vcode_in5 code_in5_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/32) - 2*floor(code_new/64))})
vcode_in4 code_in4_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/16) - 2*floor(code_new/32))})
vcode_in3 code_in3_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/8) - 2*floor(code_new/16))})
vcode_in2 code_in2_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/4) - 2*floor(code_new/8))})
vcode_in1 code_in1_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/2) - 2*floor(code_new/4))})
vcode_in0 code_in0_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(code_new/1) - 2*floor(code_new/2))})
vbiquad_code_in5 biquad_code_in5_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/32) - 2*floor(biquad_code_tie/64))})
vbiquad_code_in4 biquad_code_in4_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/16) - 2*floor(biquad_code_tie/32))})
vbiquad_code_in3 biquad_code_in3_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/8) - 2*floor(biquad_code_tie/16))})
vbiquad_code_in2 biquad_code_in2_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/4) - 2*floor(biquad_code_tie/8))})
vbiquad_code_in1 biquad_code_in1_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/2) - 2*floor(biquad_code_tie/4))})
vbiquad_code_in0 biquad_code_in0_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*(floor(biquad_code_tie/1) - 2*floor(biquad_code_tie/2))})
vbiquad_enable_in biquad_enable_in_source 0 pwl(0 0 {t_code_in} 0 {t_code_in + 100p} {vdd*biquad_enable_tie})

* bridges and the RTL, vectors in ctrl's port order
* One threshold at half the supply keeps the bridges from passing an unknown state, which Icarus
* would take as a second clock edge.
ainputs [clock_source reset_source code_in5_source code_in4_source code_in3_source code_in2_source
+ code_in1_source code_in0_source biquad_code_in5_source biquad_code_in4_source biquad_code_in3_source
+ biquad_code_in2_source biquad_code_in1_source biquad_code_in0_source biquad_enable_in_source load_source]
+ [clk rst_n code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 biquad_code_in5 biquad_code_in4
+ biquad_code_in3 biquad_code_in2 biquad_code_in1 biquad_code_in0 biquad_enable_in load] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [clk rst_n code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 biquad_code_in5 biquad_code_in4
+ biquad_code_in3 biquad_code_in2 biquad_code_in1 biquad_code_in0 biquad_enable_in load]
+ [ready_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic biquad_code5_logic
+ biquad_code4_logic biquad_code3_logic biquad_code2_logic biquad_code1_logic biquad_code0_logic
+ biquad_enable_logic] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ctrl.vvp"] delay=10p
aoutputs [ready_logic code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic
+ biquad_code5_logic biquad_code4_logic biquad_code3_logic biquad_code2_logic biquad_code1_logic
+ biquad_code0_logic biquad_enable_logic]
+ [ready_drive code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive biquad_code5
+ biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 biquad_enable] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* standard cells at transistor level on the filter's supply
xbuffer_ready ready ready_drive vdd 0 sg13g2_buf_1
xbuffer5 code5 code5_drive vdd 0 sg13g2_buf_1
xbuffer4 code4 code4_drive vdd 0 sg13g2_buf_1
xbuffer3 code3 code3_drive vdd 0 sg13g2_buf_1
xbuffer2 code2 code2_drive vdd 0 sg13g2_buf_1
xbuffer1 code1 code1_drive vdd 0 sg13g2_buf_1
xbuffer0 code0 code0_drive vdd 0 sg13g2_buf_1
