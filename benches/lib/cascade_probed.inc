* Third-order filter with the second-order stage's loops probed
* The blocks are joined exactly as in bblpf3 and biquad. Every probe is a 0 V source or a 0 A
* current source, so the operating point is that of bblpf3. The second-order stage's blocks sit on
* their own supply node, which the deck joins to vdd through a 0 V source to read its current.

xbias vdd 0 vbn vbp bias
xota vdd 0 vxn vxp vout1p vout1n vbn vbp vcmfb ota
xcmfb vdd 0 vout1p vout1n vocm vbn vcmfb cmfb
xnet vinp vinn vxp vxn vout1p vout1n vdd 0 code5 code4 code3 code2 code1 code0 rcnet

xbiquad_bias biquad_vdd 0 biquad_enable vbp biquad_vbn biquad_vbp enable_b vcmfb1 vcmfb2 biquad_bias
xota1 biquad_vdd 0 x1n x1p ota1_outp ota1_outn biquad_vbn biquad_vbp vcmfb1 biquad_ota
xcmfb1 biquad_vdd 0 o1p o1n vocm biquad_vbn cmfb1_vcmfb cmfb
xota2a biquad_vdd 0 x2n x2p ota2_outp ota2_outn biquad_vbn biquad_vbp vcmfb2 biquad_ota
xota2b biquad_vdd 0 x2n x2p ota2_outp ota2_outn biquad_vbn biquad_vbp vcmfb2 biquad_ota
xcmfb2 biquad_vdd 0 voutp voutn vocm biquad_vbn cmfb2_vcmfb cmfb
xbiquad_net vout1p vout1n x1p x1n o1p o1n x2p x2n voutp voutn biquad_vdd 0 biquad_code5 biquad_code4 biquad_code3
+ biquad_code2 biquad_code1 biquad_code0 enable_b biquad_net

* differential loop probes of both integrators
vprobe1_p ota1_outp o1p dc 0 ac 0
vprobe1_n ota1_outn o1n dc 0 ac 0
iprobe1_p 0 o1p dc 0 ac 0
iprobe1_n 0 o1n dc 0 ac 0
vprobe2_p ota2_outp voutp dc 0 ac 0
vprobe2_n ota2_outn voutn dc 0 ac 0
iprobe2_p 0 voutp dc 0 ac 0
iprobe2_n 0 voutn dc 0 ac 0

* common-mode loop probes
vprobe_cm1 cmfb1_vcmfb vcmfb1 dc 0 ac 0
iprobe_cm1 0 vcmfb1 dc 0 ac 0
vprobe_cm2 cmfb2_vcmfb vcmfb2 dc 0 ac 0
iprobe_cm2 0 vcmfb2 dc 0 ac 0
