Third-order filter passband tone from power-up
.include ../cells/biquad.spice
.include ../cells/bblpf3.spice
.include lib/code.inc
.include lib/biquad_code.inc
.param vin_cm=0.9

* supply ramp, then a 2 MHz tone for 0.5 Vppd at the output
vsupply vdd 0 pwl(0 0 1u {vdd})
vin_cm in_cm 0 dc {vin_cm}
vin_p in_p in_cm dc 0 sin(0 0.0625 2meg 0 0 0)
vin_n in_n in_cm dc 0 sin(0 0.0625 2meg 0 0 180)
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn vout1p vout1n voutp voutn vocm code5 code4 code3 code2 code1 code0 biquad_enable
+ biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 bblpf3
cload voutp voutn 1p

.tran 1n 8u

.control
set num_threads=1
run
let tone_in = v(vinp) - v(vinn)
let tone_out = v(voutp) - v(voutn)
set tone_hz = 2e6
set window_start = 6e-6
set window_stop = 8e-6

* measure the output common mode against vocm under the tone
let cm_pos = v(voutp)
let cm_neg = v(voutn)
let cm_ref = v(vocm)
.include lib/cm_error.ctl
echo "cm_err_mv = $&cm_err_mv"
echo "cm_mean_mv = $&cm_mean_mv"

* measure the first stage's output common mode too
let cm_pos = v(vout1p)
let cm_neg = v(vout1n)
let cm_ref = v(vocm)
.include lib/cm_error.ctl
echo "cm1_err_mv = $&cm_err_mv"

* measure the gain at the tone
.include lib/tone.ctl
let out_vppd = 2*tone_out_amplitude
echo "out_vppd = $&out_vppd"
echo "gain_db = $&tone_gain_db"
.endc
.end
