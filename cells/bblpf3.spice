* Third-order baseband low-pass filter
.subckt bblpf3 vdd vss vinp vinn vout1p vout1n voutp voutn vocm code5 code4 code3 code2 code1 code0 biquad_enable biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0
xbias vdd vss vbn vbp bias
xota vdd vss vxn vxp vout1p vout1n vbn vbp vcmfb ota
xcmfb vdd vss vout1p vout1n vocm vbn vcmfb cmfb
xnet vinp vinn vxp vxn vout1p vout1n vdd vss code5 code4 code3 code2 code1 code0 rcnet
xbiquad vdd vss vout1p vout1n voutp voutn vocm vbp biquad_enable biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 biquad
.ends bblpf3
