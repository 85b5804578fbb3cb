* Second-order stage
.subckt biquad vdd vss vinp vinn voutp voutn vocm vbp enable biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0
xbias vdd vss enable vbp biquad_vbn biquad_vbp enable_b vcmfb1 vcmfb2 biquad_bias
xota1 vdd vss x1n x1p o1p o1n biquad_vbn biquad_vbp vcmfb1 biquad_ota
xcmfb1 vdd vss o1p o1n vocm biquad_vbn vcmfb1 cmfb
xota2a vdd vss x2n x2p voutp voutn biquad_vbn biquad_vbp vcmfb2 biquad_ota
xota2b vdd vss x2n x2p voutp voutn biquad_vbn biquad_vbp vcmfb2 biquad_ota
xcmfb2 vdd vss voutp voutn vocm biquad_vbn vcmfb2 cmfb
xnet vinp vinn x1p x1n o1p o1n x2p x2n voutp voutn vdd vss biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 enable_b biquad_net
.ends biquad
