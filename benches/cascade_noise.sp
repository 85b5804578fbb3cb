Third-order filter input noise
.include ../cells/biquad.spice
.include ../cells/bblpf3.spice
.include lib/code.inc
.include lib/biquad_code.inc

* drive the inputs differentially from noiseless sources through the real source resistors
vsupply vdd 0 dc {vdd}
vin_cm in_cm 0 dc 0.9
vdiff diff 0 dc 0 ac 1
ein_p in_p in_cm diff 0 0.5
ein_n in_n in_cm diff 0 -0.5
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn vout1p vout1n voutp voutn vocm code5 code4 code3 code2 code1 code0 biquad_enable
+ biquad_code5 biquad_code4 biquad_code3 biquad_code2 biquad_code1 biquad_code0 bblpf3
cload voutp voutn 1p

.control
set num_threads=1
op
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
echo "cm_error_mv = $&cm_error_mv"
if abs(cm_error_mv) > 30
  echo "ERROR: output common mode outside its window, no figure printed"
  quit 1
end

* refer the output noise at 1 MHz to the differential input, resistors included
noise v(voutp, voutn) vdiff dec 10 100k 10meg
setplot noise1
let at_1mhz = 10
let frequency_mhz = frequency[at_1mhz]/1e6
let noise_nv = inoise_spectrum[at_1mhz]*1e9
let output_nv = onoise_spectrum[at_1mhz]*1e9
echo "noise_frequency_mhz = $&frequency_mhz"
echo "output_noise_nv = $&output_nv"
echo "noise_nv = $&noise_nv"
.endc
.end
