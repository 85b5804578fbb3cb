Filter with the control logic loading a code during a tone
.include ../cells/bblpf.spice
.param vin_cm=0.9

* code change and its timing
* Code 33 lowers the corner by about 8% from the default 26 and stays inside 15 to 27 MHz at every
* corner (15.8 MHz at ss_hot). It flips five of the six bits, the MSB among them, on one edge. The
* load is taken at a zero crossing of the output, where the phase step between the two codes is
* largest.
.param code_reset=26 code_new=33
.param t_release=1.5u t_load=4u
.csparam code_reset={code_reset}
.csparam code_new={code_new}

* supply ramp, then a 2 MHz tone for 0.5 Vppd at the output
vsupply vdd 0 pwl(0 0 1u {vdd})
vin_cm in_cm 0 dc {vin_cm}
vin_p in_p in_cm dc 0 sin(0 0.0625 2meg 0 0 0)
vin_n in_n in_cm dc 0 sin(0 0.0625 2meg 0 0 180)
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0 bblpf
cload voutp voutn 1p

.include lib/ctrl_logic.inc

.tran 1n 7u

.control
set num_threads=1
save v(vinp) v(vinn) v(voutp) v(voutn) v(vocm) v(vdd) v(ready) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(clock_source) v(reset_source) v(load_source)
run
set tran_plot = $curplot

* read the supply level for the logic thresholds
let supply = v(vdd)
let supply_level = supply[length(supply) - 1]
let logic_half = supply_level/2
set logic_half = "$&logic_half"
set pin_supply = "$&supply_level"

* find the reset's release and the clock edge that takes the load
meas tran release_time when v(reset_source)=$logic_half rise=1
meas tran load_time when v(load_source)=$logic_half rise=1
set load_time = "$&load_time"
meas tran load_edge when v(clock_source)=$logic_half rise=1 td=$load_time

* check that ready was low in reset and high within three clock periods of the release
let in_reset_at = release_time - 10e-9
let released_at = release_time + 30e-9
set in_reset_at = "$&in_reset_at"
set released_at = "$&released_at"
meas tran ready_in_reset find v(ready) at=$in_reset_at
meas tran ready_released find v(ready) at=$released_at
meas tran ready_at_load find v(ready) at=$load_time
let ready_rose = (ready_in_reset lt 0.2*supply_level)*(ready_released gt 0.8*supply_level)*(ready_at_load gt 0.8*supply_level)
echo "ready_rose = $&ready_rose"

* read the code on the pins before the load and at the end
let before_at = load_edge - 5e-9
set readback_time = "$&before_at"
.include lib/code_readback.ctl
let code_before = code_read
let end_at = time[length(time) - 1]
set readback_time = "$&end_at"
.include lib/code_readback.ctl
let code_after = code_read
echo "code_before = $&code_before"
echo "code_after = $&code_after"
let load_taken = (code_before eq code_reset)*(code_after eq code_new)*ready_rose
let run_after_load_us = (end_at - load_edge)*1e6
set load_taken = "$&load_taken"
set run_after_load_us = "$&run_after_load_us"

* measure the output common mode while the bank switches
* The branches that close charge from vss to the virtual ground in common mode, which the
* differential figures below do not show.
let cm_pos = v(voutp)
let cm_neg = v(voutn)
let cm_ref = v(vocm)
let cm_window_end = load_edge + 0.5e-6
set window_start = "$&load_edge"
set window_stop = "$&cm_window_end"
.include lib/cm_error.ctl
echo "cm_err_after_load_mv = $&cm_err_mv"

* measure the gain before the load
setplot $tran_plot
let tone_in = v(vinp) - v(vinn)
let tone_out = v(voutp) - v(voutn)
set tone_hz = 2e6
set window_start = 2e-6
set window_stop = 4e-6
.include lib/tone.ctl
let gain_before_db = tone_gain_db
echo "gain_before_db = $&gain_before_db"

* measure the gain after the load
* The window starts 1 us after the load, twice the settling limit, and its fit is the reference
* for the settling below.
setplot $tran_plot
let tone_in = v(vinp) - v(vinn)
let tone_out = v(voutp) - v(voutn)
set window_start = 5e-6
set window_stop = 7e-6
.include lib/tone.ctl
let gain_after_db = tone_gain_db
echo "gain_after_db = $&gain_after_db"

* measure the settling after the load's clock edge
* The band is 1% of the tone, as for the start-up figures. The fitted sine leaves the harmonics
* in the residue, and the band lies about 4 times above the largest third harmonic of the filter
* at 0.5 Vppd (-52 dBc at ss_hot).
setplot $tran_plot
let settle_tone = v(voutp) - v(voutn)
set event_time = "$&load_edge"
set fit_start = 5e-6
set fit_stop = 7e-6
set band_fraction = 0.01
set amplitude_low = 0.2
set amplitude_high = 0.3
.include lib/tone_settle.ctl
let settle_after_load_us = settle_after_us

* fail the figure when the code never reached the pins or ready never rose
if $load_taken = 0
  echo "load not taken: the code pins or ready missed, settling printed as the run after the load"
  let settle_after_load_us = $run_after_load_us
end
let settle_band_mv = settle_band*1e3
let fit_residue_mv = fit_residue*1e3
echo "settle_band_mv = $&settle_band_mv"
echo "fit_residue_mv = $&fit_residue_mv"
echo "settle_after_load_us = $&settle_after_load_us"
.endc
.end
