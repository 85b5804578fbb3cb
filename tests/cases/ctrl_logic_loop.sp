Control logic through the bridges and standard cells
* ctrl is reset from 2 ns to 200 ns and loads code 33 with the biquad's tied settings on the first
* clock edge after 400 ns, so the pins show 26 before the load and 33 after it.
.lib KIT/models/cornerMOSlv.lib mos_tt
.param vdd=1.2 t_release=200n t_load=400n code_new=33
vsupply vdd 0 pwl(0 0 100n {vdd})
.include ctrl_logic.inc
.tran 0.1n 500n

.control
set num_threads=1
run
set pin_supply = 1.2

* check ready in reset and after the release
meas tran ready_in_reset find v(ready) at=190n
meas tran ready_released find v(ready) at=230n

* read the code before and after the load
set readback_time = 395e-9
.include ../../benches/lib/code_readback.ctl
echo "code_before = $&code_read"
set readback_time = 499e-9
.include ../../benches/lib/code_readback.ctl
echo "code_after = $&code_read"
meas tran code5_rise when v(code5)=0.6 rise=1

* read the biquad's code and enable before and after the load
set readback_pins = biquad_code
set readback_time = 395e-9
.include ../../benches/lib/code_readback.ctl
echo "biquad_code_before = $&code_read"
set readback_time = 499e-9
.include ../../benches/lib/code_readback.ctl
echo "biquad_code_after = $&code_read"
meas tran biquad_enable_before find v(biquad_enable) at=395n
meas tran biquad_enable_after find v(biquad_enable) at=499n
.endc
.end
