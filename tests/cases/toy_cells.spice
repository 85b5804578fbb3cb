* Toy cells with a known OTA transfer and feedback capacitance
* The OTA's outputs are sources of 1 Ohm at 0.8 V plus and minus half of
*   vod = vpeak + vsat tanh(a0 (vid - voffset) / vsat - atanh(vpeak / vsat)),
* which is 0 at vid = voffset and has the incremental gain a0 (1 - ((vod - vpeak) / vsat)^2).
* Each output couples to the opposite-side input through 20 fF + 0.5 pF/V^2 vod^2 + 0.1 pF/V vod.
.param a0=100 vsat=0.6 vpeak=0.05 voffset=2m

.subckt bias vdd vss vbn vbp
rbn vbn vss 1k
rbp vbp vss 1k
.ends bias

.subckt ota vdd vss inp inn outp outn vbn vbp vcmfb
itail vdd vss 1m
bout_p outp_source 0 v = 0.8 + 0.5*(vpeak + vsat*tanh(a0*(v(inp) - v(inn) - voffset)/vsat - atanh(vpeak/vsat)))
bout_n outn_source 0 v = 0.8 - 0.5*(vpeak + vsat*tanh(a0*(v(inp) - v(inn) - voffset)/vsat - atanh(vpeak/vsat)))
rout_p outp_source outp 1
rout_n outn_source outn 1
cfb_p outp inn c = '20f + 0.5p*(v(outp) - v(outn))**2 + 0.1p*(v(outp) - v(outn))'
cfb_n outn inp c = '20f + 0.5p*(v(outp) - v(outn))**2 + 0.1p*(v(outp) - v(outn))'
.ends ota

.subckt cmfb vdd vss outp outn vocm vbn vcmfb
rcmfb vcmfb vss 1meg
.ends cmfb

.subckt rcnet vinp vinn vxp vxn voutp voutn vdd vss code5 code4 code3 code2 code1 code0
rin_p vinp vxp 18k
rin_n vinn vxn 18k
rf_p vxp voutp 37k
rf_n vxn voutn 37k
.ends rcnet
