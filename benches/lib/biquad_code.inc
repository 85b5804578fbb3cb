* Second-order stage's code and enable pins
* Each pin is the supply or ground through 1 kOhm, as from a logic output. A bench that trims or
* sweeps sets the parameters biquad_code and biquad_on.
.param biquad_code=29 biquad_on=1
ebiquad_code5 biquad_code5_drive 0 vdd 0 {floor(biquad_code/32) - 2*floor(biquad_code/64)}
rbiquad_code5 biquad_code5_drive biquad_code5 1k
ebiquad_code4 biquad_code4_drive 0 vdd 0 {floor(biquad_code/16) - 2*floor(biquad_code/32)}
rbiquad_code4 biquad_code4_drive biquad_code4 1k
ebiquad_code3 biquad_code3_drive 0 vdd 0 {floor(biquad_code/8) - 2*floor(biquad_code/16)}
rbiquad_code3 biquad_code3_drive biquad_code3 1k
ebiquad_code2 biquad_code2_drive 0 vdd 0 {floor(biquad_code/4) - 2*floor(biquad_code/8)}
rbiquad_code2 biquad_code2_drive biquad_code2 1k
ebiquad_code1 biquad_code1_drive 0 vdd 0 {floor(biquad_code/2) - 2*floor(biquad_code/4)}
rbiquad_code1 biquad_code1_drive biquad_code1 1k
ebiquad_code0 biquad_code0_drive 0 vdd 0 {floor(biquad_code/1) - 2*floor(biquad_code/2)}
rbiquad_code0 biquad_code0_drive biquad_code0 1k
ebiquad_enable biquad_enable_drive 0 vdd 0 {biquad_on}
rbiquad_enable biquad_enable_drive biquad_enable 1k
