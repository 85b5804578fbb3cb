Bias and common-mode start-up
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.param vos_series=0 tramp=1u

* supply ramp from zero, inputs and reference already present
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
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

* hold the tail current to its window, 50% around the corners' design values of 1.08 to 1.97 mA
let settle_signal = i(vtail)*1e3
set final_low = 0.54
set final_high = 2.96
.include lib/settle.ctl
let bias_settle_us = settle_us
let tail_final_ma = settle_final
echo "tail_final_ma = $&tail_final_ma"
echo "bias_settle_us = $&bias_settle_us"

* hold the output common mode to within 30 mV of vocm
let vocm_final = v(vocm)[length(time) - 1]
let settle_signal = (v(voutp) + v(voutn))/2
let final_low = vocm_final - 0.03
let final_high = vocm_final + 0.03
set final_low = "$&final_low"
set final_high = "$&final_high"
.include lib/settle.ctl
let cm_settle_us = settle_us
let cm_final = settle_final
echo "cm_final = $&cm_final"
echo "cm_settle_us = $&cm_settle_us"
.endc
.end
