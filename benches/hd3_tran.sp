Filter third harmonic at 2 MHz
.include ../cells/bblpf.spice
.include lib/code.inc
.param vin_cm=0.9 tone_peak=0.0625 run_time=10u

* supply ramp, then a 2 MHz tone for 0.5 Vppd at the output
vsupply vdd 0 pwl(0 0 1u {vdd})
vin_cm in_cm 0 dc {vin_cm}
vin_p in_p in_cm dc 0 sin(0 {tone_peak} 2meg 0 0 0)
vin_n in_n in_cm dc 0 sin(0 {tone_peak} 2meg 0 0 180)
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0 bblpf
cload voutp voutn 1p

* Hold the step to 0.2 ns. Halving it with reltol=1e-5 moves HD3 by less than 0.01 dB at tt.
.tran 1n {run_time} 0 0.2n

.control
set num_threads=1
run
let tone_in = v(vinp) - v(vinn)
let tone_out = v(voutp) - v(voutn)
set tone_hz = 2e6

* project on the last eight periods
let window_end = time[length(time) - 1]
let window_begin = window_end - 4e-6
set window_start = "$&window_begin"
set window_stop = "$&window_end"
.include lib/tone.ctl

* stop on a filter that did not start
* A dead bias passes no tone, and its harmonics would read as low distortion.
if abs(tone_gain_db - 6) > 1
  echo "ERROR: passband gain $&tone_gain_db dB is not near 6 dB, no figure printed"
  quit 1
end

.include lib/harmonics.ctl
let out_vppd = 2*tone_out_amplitude
echo "out_vppd = $&out_vppd"
echo "gain_db = $&tone_gain_db"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
