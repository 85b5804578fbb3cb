OTA in the closed loop
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.include lib/stimulus.inc
vsupply vdd 0 dc {vdd}
.param vdiff=0 vos_series=0

.control
set num_threads=1
.include lib/bias_check.ctl

* drive the filter inputs, probes silent
ac dec 40 1k 20g
let vod = v(ota_outp) - v(ota_outn)
let vid = v(ota_inp) - v(vxp)
let gain = mag(vod/vid)
let gain_db = db(vod/vid)
let gain_db0 = gain_db[0]
let gain0 = gain[0]
set a0_value = "$&gain0"
meas ac ugf when gain=1 fall=1
let ugf_mhz = ugf/1e6
echo "dc_gain_db = $&gain_db0"
echo "ugf_mhz = $&ugf_mhz"

* inject voltage in antiphase at the OTA outputs
alter vin_p acmag=0
alter vin_n acmag=0
alter vprobe_p acmag=0.5
alter vprobe_n acmag=0.5
alter vprobe_n acphase=180
ac dec 40 1k 20g
set vplot = $curplot
let la = v(ota_outp) - v(ota_outn)
let lb = v(voutp) - v(voutn)
let lab = i(vprobe_p) - i(vprobe_n)
let feedback = mag((v(vxp) - v(vxn))/lb)
let feedback0 = feedback[0]

* inject current in antiphase
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=0.5
alter iprobe_n acphase=180
ac dec 40 1k 20g
let la = v(ota_outp) - v(ota_outn)
let lb = v(voutp) - v(voutn)
let lab = i(vprobe_p) - i(vprobe_n)
let liz = 1
.include lib/loop_gain.ctl
let a0_beta = $a0_value*{$vplot}.feedback0
echo "loop_gain_dc = $&loop_t0"
echo "a0_times_beta = $&a0_beta"
let loop_fc_mhz = loop_fc/1e6
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "pm_deg = $&pm_value"
.endc
.end
