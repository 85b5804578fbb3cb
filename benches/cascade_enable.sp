Second-order stage turned on and off during a tone
.include ../cells/biquad.spice
.include ../cells/bblpf3.spice
.include lib/code.inc
.include lib/biquad_code.inc
.param enable_first=0 t_event=3u

* supply ramp, then a 2 MHz tone for 0.5 Vppd at the outputs
vsupply vdd 0 pwl(0 0 1u {vdd})
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 sin(0 0.0625 2meg 0 0 0)
vin_n in_n in_cm dc 0 sin(0 0.0625 2meg 0 0 180)
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn vout1p vout1n voutp voutn vocm code5 code4 code3 code2 code1 code0 switched_enable
+ biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 bblpf3
cload voutp voutn 1p

* enable from a logic output through 1 kOhm, switched at t_event with a 100 ps edge
venable_level enable_level 0 pwl(0 {enable_first} {t_event} {enable_first} {t_event + 100p} {1 - enable_first})
bswitched switched_drive 0 v = v(vdd)*v(enable_level)
rswitched switched_drive switched_enable 1k

.tran 1n 7u

.control
set num_threads=1
set tone_hz = 2e6
set event_time = 3e-6
set fit_start = 5e-6
set fit_stop = 7e-6
set band_fraction = 0.01
set amplitude_low = 0.2
set amplitude_high = 0.3
* The common mode is judged from 0.5 us after each event, and its peak inside that half
* microsecond is printed beside it.
set window_start = 3.5e-6
set window_stop = 7e-6

* turn the stage on at 3 us
run
set tran_plot = $curplot
let settle_tone = v(voutp) - v(voutn)
.include lib/tone_settle.ctl
let wake_us = settle_after_us
echo "wake_us = $&wake_us"
setplot $tran_plot
let settle_tone = v(vout1p) - v(vout1n)
.include lib/tone_settle.ctl
let first_on_us = settle_after_us
echo "first_on_us = $&first_on_us"
set first_on = "$&first_on_us"
setplot $tran_plot
let cm_pos = v(vout1p)
let cm_neg = v(vout1n)
let cm_ref = v(vocm)
.include lib/cm_error.ctl
let first_cm_on_mv = cm_err_mv
echo "first_cm_on_mv = $&first_cm_on_mv"
set cm_on = "$&first_cm_on_mv"
meas tran cm_peak_on max cm_magnitude from=3e-6 to=3.5e-6
let first_cm_peak_on_mv = cm_peak_on*1e3
echo "first_cm_peak_on_mv = $&first_cm_peak_on_mv"

* turn it off at 3 us
alterparam enable_first=1
reset
run
set tran_plot = $curplot
let settle_tone = v(vout1p) - v(vout1n)
.include lib/tone_settle.ctl
let first_off_us = settle_after_us
echo "first_off_us = $&first_off_us"
set first_off = "$&first_off_us"
setplot $tran_plot
let cm_pos = v(vout1p)
let cm_neg = v(vout1n)
let cm_ref = v(vocm)
.include lib/cm_error.ctl
let first_cm_off_mv = cm_err_mv
echo "first_cm_off_mv = $&first_cm_off_mv"
meas tran cm_peak_off max cm_magnitude from=3e-6 to=3.5e-6
let first_cm_peak_off_mv = cm_peak_off*1e3
echo "first_cm_peak_off_mv = $&first_cm_peak_off_mv"

* print the worse of the two events for the first stage
set cm_off = "$&first_cm_off_mv"
set worst_values = "$first_on $first_off"
set worst_sign = 1
.include lib/worst.ctl
echo "first_settle_us = $&worst_value"
set worst_values = "$cm_on $cm_off"
set worst_sign = 1
.include lib/worst.ctl
echo "first_cm_mv = $&worst_value"
.endc
.end
