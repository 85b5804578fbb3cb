OTA input-referred noise
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.include lib/stimulus.inc
vsupply vdd 0 dc {vdd}
.param vdiff=0 vos_series=0

.control
set num_threads=1
.include lib/bias_check.ctl

* find the noise gain from a source in series with the OTA input
alter vin_p acmag=0
alter vin_n acmag=0
alter vseries acmag=1
ac lin 1 1meg 1meg
set acplot = $curplot
let gain_vector = mag(v(voutp) - v(voutn))

* write every device's output noise at 1 MHz for the summing script
noise v(voutp,voutn) vseries lin 1 1meg 1meg 1
setplot noise1
let noise_gain = {$acplot}.gain_vector
set filetype=ascii
write noise.raw
echo "noise_gain = $&noise_gain"
.endc
.end
