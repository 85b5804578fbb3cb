Harmonic measurement on a known tone
* A 2 MHz tone of 0.25 V with a second harmonic of 2.5 mV and a third of 0.25 mV on a DC of
* 0.3 V, all sources in series, must read HD2 = -40 dBc and HD3 = -60 dBc.
vfund a 0 dc 0.3 sin(0 0.25 2meg 0 0 30)
vsecond b a dc 0 sin(0 2.5m 4meg 0 0 -70)
vthird out b dc 0 sin(0 0.25m 6meg 0 0 10)
rload out 0 1k
.tran 1n 8u 0 0.5n

.control
set num_threads=1
run
let tone_in = v(a)
let tone_out = v(out)
set tone_hz = 2e6
set window_start = 4e-6
set window_stop = 8e-6
.include ../../benches/lib/tone.ctl
.include ../../benches/lib/harmonics.ctl
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
