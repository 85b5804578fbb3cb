Loops of the second-order stage
.include lib/code.inc
.include lib/biquad_code.inc
.include lib/cascade_probed.inc

vsupply vdd 0 dc {vdd}
vbiquad_supply vdd biquad_vdd dc 0
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 ac 0
vin_n in_n in_cm dc 0 ac 0
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
cload voutp voutn 1p

.control
set num_threads=1

* check the operating point before any figure
op
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let tail1_ma = @n.xota1.xtail.nsg13_lv_nmos[ids]*1e3
echo "cm_error_mv = $&cm_error_mv"
if abs(cm_error_mv) > 30
  echo "ERROR: output common mode outside its window, no figure printed"
  quit 1
end

* inject voltage in antiphase at the first integrator's outputs
alter vprobe1_p acmag=0.5
alter vprobe1_n acmag=0.5
alter vprobe1_n acphase=180
ac dec 40 1k 20g
set vplot = $curplot
let la = v(ota1_outp) - v(ota1_outn)
let lb = v(o1p) - v(o1n)
let lab = i(vprobe1_p) - i(vprobe1_n)

* inject current in antiphase
alter vprobe1_p acmag=0
alter vprobe1_n acmag=0
alter iprobe1_p acmag=0.5
alter iprobe1_n acmag=0.5
alter iprobe1_n acphase=180
ac dec 40 1k 20g
let la = v(ota1_outp) - v(ota1_outn)
let lb = v(o1p) - v(o1n)
let lab = i(vprobe1_p) - i(vprobe1_n)
let liz = 1
.include lib/loop_gain.ctl
alter iprobe1_p acmag=0
alter iprobe1_n acmag=0
let fc_mhz = loop_fc/1e6
echo "loop1_fc_mhz = $&fc_mhz"
echo "pm1_deg = $&pm_value"
set pm1 = "$&pm_value"

* inject voltage in antiphase at the second integrator's outputs
alter vprobe2_p acmag=0.5
alter vprobe2_n acmag=0.5
alter vprobe2_n acphase=180
ac dec 40 1k 20g
set vplot = $curplot
let la = v(ota2_outp) - v(ota2_outn)
let lb = v(voutp) - v(voutn)
let lab = i(vprobe2_p) - i(vprobe2_n)

* inject current in antiphase
alter vprobe2_p acmag=0
alter vprobe2_n acmag=0
alter iprobe2_p acmag=0.5
alter iprobe2_n acmag=0.5
alter iprobe2_n acphase=180
ac dec 40 1k 20g
let la = v(ota2_outp) - v(ota2_outn)
let lb = v(voutp) - v(voutn)
let lab = i(vprobe2_p) - i(vprobe2_n)
let liz = 1
.include lib/loop_gain.ctl
alter iprobe2_p acmag=0
alter iprobe2_n acmag=0
let fc_mhz = loop_fc/1e6
echo "loop2_fc_mhz = $&fc_mhz"
echo "pm2_deg = $&pm_value"
set pm2 = "$&pm_value"

* inject voltage in the first vcmfb wire
alter vprobe_cm1 acmag=1
ac dec 40 1k 20g
set vplot = $curplot
let la = v(cmfb1_vcmfb)
let lb = v(vcmfb1)
let lab = i(vprobe_cm1)

* inject current
alter vprobe_cm1 acmag=0
alter iprobe_cm1 acmag=1
ac dec 40 1k 20g
let la = v(cmfb1_vcmfb)
let lb = v(vcmfb1)
let lab = i(vprobe_cm1)
let liz = 1
.include lib/loop_gain.ctl
alter iprobe_cm1 acmag=0
echo "cm1_pm_deg = $&pm_value"
set cm1 = "$&pm_value"

* inject voltage in the second vcmfb wire
alter vprobe_cm2 acmag=1
ac dec 40 1k 20g
set vplot = $curplot
let la = v(cmfb2_vcmfb)
let lb = v(vcmfb2)
let lab = i(vprobe_cm2)

* inject current
alter vprobe_cm2 acmag=0
alter iprobe_cm2 acmag=1
ac dec 40 1k 20g
let la = v(cmfb2_vcmfb)
let lb = v(vcmfb2)
let lab = i(vprobe_cm2)
let liz = 1
.include lib/loop_gain.ctl
alter iprobe_cm2 acmag=0
echo "cm2_pm_deg = $&pm_value"
set cm2 = "$&pm_value"

* print the least margin of each kind
set worst_values = "$pm1 $pm2"
set worst_sign = -1
.include lib/worst.ctl
echo "pm_deg = $&worst_value"
set worst_values = "$cm1 $cm2"
set worst_sign = -1
.include lib/worst.ctl
echo "cm_pm_deg = $&worst_value"
.endc
.end
