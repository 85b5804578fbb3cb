Third-order filter supply current in each mode
.include lib/code.inc
.include lib/biquad_code.inc
.include lib/cascade_probed.inc

vsupply vdd 0 pwl(0 0 1u {vdd})
vbiquad_supply vdd biquad_vdd dc 0
vin_cm in_cm 0 dc 0.9
rsource_p in_cm vinp 100
rsource_n in_cm vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
cload voutp voutn 1p

.tran 2n 8u

.control
set num_threads=1

* average over the last microsecond, long after the ramp, with the stage on
run
meas tran total_on avg i(vsupply) from=7u to=8u
meas tran biquad_on_avg avg i(vbiquad_supply) from=7u to=8u
let idd_third_ma = -total_on*1e3
let biquad_ma = biquad_on_avg*1e3
echo "idd_third_ma = $&idd_third_ma"
echo "biquad_ma = $&biquad_ma"

* run again with the stage off
alterparam biquad_on=0
reset
run
meas tran total_off avg i(vsupply) from=7u to=8u
meas tran biquad_off_avg avg i(vbiquad_supply) from=7u to=8u
meas tran positive_high max v(voutp) from=7u to=8u
meas tran negative_high max v(voutn) from=7u to=8u
let idd_first_ma = -total_off*1e3
let biquad_off_ua = biquad_off_avg*1e6
echo "idd_first_ma = $&idd_first_ma"
echo "biquad_off_ua = $&biquad_off_ua"

* print the higher of the two held outputs
set worst_values = "$&positive_high $&negative_high"
set worst_sign = 1
.include lib/worst.ctl
echo "off_output_v = $&worst_value"
.endc
.end
