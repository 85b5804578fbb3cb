* Filter with loop probes
* The four blocks are joined exactly as in bblpf. Every probe is a 0 V source or a 0 A current
* source, so the operating point is that of bblpf. The OTA ground lead is split out to read the
* tail current.

xbias vdd 0 vbn vbp bias
xota vdd ota_vss ota_inp vxp ota_outp ota_outn vbn vbp ota_vcmfb ota
xcmfb vdd 0 voutp voutn vocm vbn cmfb_vcmfb cmfb
xnet vinp vinn vxp vxn voutp voutn vdd 0 code5 code4 code3 code2 code1 code0 rcnet

* tail current sense
vtail ota_vss 0 dc 0

* source in series with the OTA input
vseries ota_inp vxn dc {vos_series} ac 0

* differential loop probes
vprobe_p ota_outp voutp dc 0 ac 0
vprobe_n ota_outn voutn dc 0 ac 0
iprobe_p 0 voutp dc 0 ac 0
iprobe_n 0 voutn dc 0 ac 0

* common-mode loop probe
vprobe_cm cmfb_vcmfb ota_vcmfb dc 0 ac 0
iprobe_cm 0 ota_vcmfb dc 0 ac 0
