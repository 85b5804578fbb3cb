* Baseband low-pass filter

.subckt bblpf vdd vss vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0
xbias vdd vss vbn vbp bias
xota vdd vss vxn vxp voutp voutn vbn vbp vcmfb ota
xcmfb vdd vss voutp voutn vocm vbn vcmfb cmfb
xnet vinp vinn vxp vxn voutp voutn vdd vss code5 code4 code3 code2 code1 code0 rcnet
.ends bblpf
