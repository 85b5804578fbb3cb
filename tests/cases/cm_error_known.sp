Common-mode error on known outputs
* Each pair carries a 0.25 V differential tone at 2 MHz on a common mode of vref plus an offset and
* a 4 MHz ripple, after a 0.3 V excursion that ends before the window. The high pair sits 12 mV
* above vref with 30 mV of ripple, so its distance runs from -18 to +42 mV. The low pair sits 7 mV
* below with 25 mV of ripple, from -32 to +18 mV.
vref ref 0 dc 0.8

* high pair
vstart_high start_high ref pwl(0 0.3 5u 0.3 5.5u 0)
vripple_high cm_high start_high dc 0 sin(0.012 0.030 4meg 0 0 0)
vdiff_high_p p_high cm_high dc 0 sin(0 0.25 2meg 0 0 0)
vdiff_high_n n_high cm_high dc 0 sin(0 0.25 2meg 0 0 180)

* low pair
vstart_low start_low ref pwl(0 -0.3 5u -0.3 5.5u 0)
vripple_low cm_low start_low dc 0 sin(-0.007 0.025 4meg 0 0 90)
vdiff_low_p p_low cm_low dc 0 sin(0 0.25 2meg 0 0 0)
vdiff_low_n n_low cm_low dc 0 sin(0 0.25 2meg 0 0 180)

rload_high p_high n_high 10k
rload_low p_low n_low 10k

.tran 1n 8u 0 1n

.control
set num_threads=1
run
set window_start = 6e-6
set window_stop = 8e-6

* high pair
let cm_pos = v(p_high)
let cm_neg = v(n_high)
let cm_ref = v(ref)
.include ../../benches/lib/cm_error.ctl
echo "high_err_mv = $&cm_err_mv"
echo "high_mean_mv = $&cm_mean_mv"

* low pair, outputs swapped
let cm_pos = v(n_low)
let cm_neg = v(p_low)
let cm_ref = v(ref)
.include ../../benches/lib/cm_error.ctl
echo "low_err_mv = $&cm_err_mv"
echo "low_mean_mv = $&cm_mean_mv"
.endc
.end
