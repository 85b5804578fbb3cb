Common-mode loop
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.include lib/stimulus.inc
vsupply vdd 0 dc {vdd}
.param vdiff=0 vos_series=0

.control
set num_threads=1
.include lib/bias_check.ctl
alter vin_p acmag=0
alter vin_n acmag=0

* inject voltage in the vcmfb wire
alter vprobe_cm acmag=1
ac dec 40 1k 20g
set vplot = $curplot
let la = v(cmfb_vcmfb)
let lb = v(ota_vcmfb)
let lab = i(vprobe_cm)

* inject current
alter vprobe_cm acmag=0
alter iprobe_cm acmag=1
ac dec 40 1k 20g
let la = v(cmfb_vcmfb)
let lb = v(ota_vcmfb)
let lab = i(vprobe_cm)
let liz = 1
.include lib/loop_gain.ctl
let loop_fc_mhz = loop_fc/1e6
echo "loop_gain_dc = $&loop_t0"
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "pm_deg = $&pm_value"
.endc
.end
