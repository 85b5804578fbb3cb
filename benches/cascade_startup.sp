Third-order filter start-up
.include lib/code.inc
.include lib/biquad_code.inc
.include lib/cascade_probed.inc
.param tramp=1u

* supply ramp from zero, inputs and reference already present
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbiquad_supply vdd biquad_vdd dc 0
vin_cm in_cm 0 dc 0.9
rsource_p in_cm vinp 100
rsource_n in_cm vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
cload voutp voutn 1p

* ramp length as a node voltage, for the control section
vramp_length ramp_length 0 dc {tramp}

.tran 2n {tramp+5u}

.control
set num_threads=1
run
let ramp_s = v(ramp_length)[0]
set ramp_end = "$&ramp_s"

* hold the second-order stage's current to its window, 50% around its corners' values
let settle_signal = i(vbiquad_supply)*1e3
set final_low = 1.2
set final_high = 5.0
.include lib/settle.ctl
let biquad_settle_us = settle_us
let biquad_final_ma = settle_final
echo "biquad_final_ma = $&biquad_final_ma"
echo "biquad_settle_us = $&biquad_settle_us"

* hold each stage's output common mode to within 30 mV of vocm
let vocm_final = v(vocm)[length(time) - 1]
let final_low = vocm_final - 0.03
let final_high = vocm_final + 0.03
set final_low = "$&final_low"
set final_high = "$&final_high"
let settle_signal = (v(voutp) + v(voutn))/2
.include lib/settle.ctl
let cm_settle_us = settle_us
echo "cm_settle_us = $&cm_settle_us"
let settle_signal = (v(o1p) + v(o1n))/2
.include lib/settle.ctl
let cm_inner_settle_us = settle_us
echo "cm_inner_settle_us = $&cm_inner_settle_us"
let settle_signal = (v(vout1p) + v(vout1n))/2
.include lib/settle.ctl
let cm1_settle_us = settle_us
echo "cm1_settle_us = $&cm1_settle_us"
set worst_values = "$&biquad_settle_us $&cm_settle_us $&cm_inner_settle_us $&cm1_settle_us"
set worst_sign = 1
.include lib/worst.ctl
echo "settle_us = $&worst_value"
.endc
.end
