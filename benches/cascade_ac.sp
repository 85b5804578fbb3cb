Third-order filter frequency response
.include ../cells/biquad.spice
.include ../cells/bblpf3.spice
.include lib/code.inc
.include lib/biquad_code.inc

vsupply vdd 0 dc {vdd}
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 ac 0.5
vin_n in_n in_cm dc 0 ac 0.5 180
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn vout1p vout1n voutp voutn vocm code5 code4 code3 code2 code1 code0 biquad_enable
+ biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 bblpf3
cload voutp voutn 1p

.control
set num_threads=1

* check the operating point before any figure
* The supply window starts 50% below the least corner value of the first stage alone.
op
let idd_ma = -i(vsupply)*1e3
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
let cm1_error_mv = ((v(vout1p) + v(vout1n))/2 - v(vocm))*1e3
echo "idd_op_ma = $&idd_ma"
echo "cm_error_mv = $&cm_error_mv"
echo "cm1_error_mv = $&cm1_error_mv"
if idd_ma < 0.71
  echo "ERROR: supply current below its window, no figure printed"
  quit 1
end
if abs(cm_error_mv) > 30
  echo "ERROR: output common mode outside its window, no figure printed"
  quit 1
end

* find the cascade's passband gain, corner, peaking and attenuation
ac dec 100 100k 1g
let vin_diff = v(vinp) - v(vinn)
let response = mag((v(voutp) - v(voutn))/vin_diff)
.include lib/corner.ctl
let response_db = 20*log10(response)
let relative_db = response_db - passband_db
meas ac peak_db max relative_db
meas ac gain_2mhz_db find response_db at=2meg
meas ac relative_60mhz_db find relative_db at=60meg
let atten_60mhz_db = -relative_60mhz_db
let peaking_db = peak_db
if peaking_db < 0
  let peaking_db = 0
end
echo "gain_db = $&gain_2mhz_db"
echo "f3db_mhz = $&corner_mhz"
echo "peaking_db = $&peaking_db"
echo "atten_60mhz_db = $&atten_60mhz_db"

* find the first stage's corner inside the cascade
let first = mag((v(vout1p) - v(vout1n))/vin_diff)
let first_level = first[0]/sqrt(2)
meas ac first_hz when first=$&first_level fall=1
let first_f3db_mhz = first_hz/1e6
echo "first_f3db_mhz = $&first_f3db_mhz"

* find the second-order stage's f0 and Q from its own transfer
let stage = (v(voutp) - v(voutn))/(v(vout1p) - v(vout1n))
.include lib/stage_q.ctl
echo "biquad_f0_mhz = $&stage_f0_mhz"
echo "biquad_q = $&stage_q"
echo "biquad_gain_db = $&stage_gain_db"
.endc
.end
