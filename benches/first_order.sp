First-order mode in the top against the first stage alone
.include ../cells/bblpf.spice
.include ../cells/biquad.spice
.include ../cells/bblpf3.spice
.include lib/code.inc
.include lib/biquad_code.inc
.param biquad_on=0

* drive both filters from one source, each through its own 100 Ohm per side
vsupply vdd 0 dc {vdd}
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 ac 0.5
vin_n in_n in_cm dc 0 ac 0.5 180
rsource_p in_p vinp 100
rsource_n in_n vinn 100
rsource_top_p in_p top_vinp 100
rsource_top_n in_n top_vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
rref_top_cm ref_cm top_vocm 1k
xalone vdd 0 vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0 bblpf
cload voutp voutn 1p
xtop vdd 0 top_vinp top_vinn top_vout1p top_vout1n top_voutp top_voutn top_vocm code5 code4 code3 code2 code1 code0
+ biquad_enable biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 bblpf3
cload_top top_vout1p top_vout1n 1p

.control
set num_threads=1

* check both operating points before any figure
op
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let top_cm_error_mv = ((v(top_vout1p) + v(top_vout1n))/2 - v(top_vocm))*1e3
echo "cm_error_mv = $&cm_error_mv"
echo "top_cm_error_mv = $&top_cm_error_mv"
if abs(top_cm_error_mv) > 30
  echo "ERROR: the top's first-stage common mode is outside its window, no figure printed"
  quit 1
end

* find both corners and passband gains
ac dec 100 100k 1g
let response = mag((v(voutp) - v(voutn))/(v(vinp) - v(vinn)))
.include lib/corner.ctl
let alone_mhz = corner_mhz
let alone_db = passband_db
let response = mag((v(top_vout1p) - v(top_vout1n))/(v(top_vinp) - v(top_vinn)))
.include lib/corner.ctl
let top_mhz = corner_mhz
let top_db = passband_db
let shift_pct = 100*(top_mhz - alone_mhz)/alone_mhz
let corner_shift_pct = abs(shift_pct)
let gain_shift_db = abs(top_db - alone_db)
echo "alone_f3db_mhz = $&alone_mhz"
echo "top_f3db_mhz = $&top_mhz"
echo "signed_shift_pct = $&shift_pct"
echo "corner_shift_pct = $&corner_shift_pct"
echo "gain_shift_db = $&gain_shift_db"
.endc
.end
