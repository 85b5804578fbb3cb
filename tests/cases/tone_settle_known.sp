Tone settling on known disturbances
* A 0.25 V tone at 2 MHz carries a decaying exponential from 1 us, so the last time the signal
* lies more than 1% of the tone from the tone is 1 us + tau ln(depth/2.5 mV). A second tone
* steps its phase at 1 us and is steady after it.
.param depth=0.25 tau=50n late_depth=0 late_start=1.3u tone=0.25 third=0
bsignal signal 0 v = tone*sin(2*pi*2e6*time) + third*sin(2*pi*6e6*time) +
+ (time > 1u ? depth*exp(-(time - 1u)/tau) : 0) +
+ (time > late_start ? late_depth*exp(-(time - late_start)/50n) : 0)
rsignal signal 0 1k
bshifted shifted 0 v = 0.25*sin(2*pi*2e6*time + (time > 1u ? 1 : 0))
rshifted shifted 0 1k
.tran 1n 4u

.control
set num_threads=1
run
set tone_hz = 2e6
set event_time = 1e-6
set fit_start = 2e-6
set fit_stop = 4e-6
set band_fraction = 0.01
set amplitude_low = 0.2
set amplitude_high = 0.3
set tran_plot = $curplot

* measure the exponential's tail
let settle_tone = v(signal)
.include ../../benches/lib/tone_settle.ctl
echo "tail_settle_us = $&settle_after_us"
echo "tail_amplitude = $&fit_amplitude"
echo "tail_residue = $&fit_residue"

* measure a phase step just before the event
setplot $tran_plot
let settle_tone = v(shifted)
set event_time = 1.01e-6
.include ../../benches/lib/tone_settle.ctl
echo "shifted_settle_us = $&settle_after_us"
.endc
.end
