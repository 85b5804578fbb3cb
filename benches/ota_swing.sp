OTA gain across the output swing
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.param vos_series=0

* stimulus, with the n input mirrored so that the input common mode stays put
vsupply vdd 0 dc {vdd}
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 ac 0.5
ein_n in_n in_cm in_p in_cm -1
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
cload voutp voutn 1p

.control
set num_threads=1
.include lib/bias_check.ctl

.include lib/swing.ctl
echo "min_gain_db = $&min_gain_db"
echo "vod_at_min = $vod_at_min"
.endc
.end
