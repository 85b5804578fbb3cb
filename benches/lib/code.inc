* Code pins
* Each bit is the supply or ground through 1 kOhm, as from a logic output, so the code follows the
* supply's own ramp. A bench that trims or sweeps sets the parameter code.
.param code=26
ecode5 code5_drive 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
rcode5 code5_drive code5 1k
ecode4 code4_drive 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
rcode4 code4_drive code4 1k
ecode3 code3_drive 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
rcode3 code3_drive code3 1k
ecode2 code2_drive 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
rcode2 code2_drive code2 1k
ecode1 code1_drive 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
rcode1 code1_drive code1 1k
ecode0 code0_drive 0 vdd 0 {floor(code/1) - 2*floor(code/2)}
rcode0 code0_drive code0 1k
