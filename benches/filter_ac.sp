Filter frequency response
.include ../cells/bblpf.spice
.include lib/code.inc
.param vdiff=0

vsupply vdd 0 dc {vdd}
vin_cm in_cm 0 dc 0.9
vin_p in_p in_cm dc 0 ac 0.5
vin_n in_n in_cm dc 0 ac 0.5 180
rsource_p in_p vinp 100
rsource_n in_n vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0 bblpf
cload voutp voutn 1p

.control
set num_threads=1

* check the operating point before any figure
* The supply window starts 50% below the least corner value (about 1.4 mA at ss_cold).
op
let idd_ma = -i(vsupply)*1e3
let cm_error_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1e3
echo "idd_op_ma = $&idd_ma"
echo "cm_error_mv = $&cm_error_mv"
if idd_ma < 0.71
  echo "ERROR: supply current below its window, no figure printed"
  quit 1
end
if abs(cm_error_mv) > 30
  echo "ERROR: output common mode outside its window, no figure printed"
  quit 1
end

* find the passband gain and the -3 dB corner
ac dec 100 10k 1g
let response = mag((v(voutp) - v(voutn))/(v(vinp) - v(vinn)))
.include lib/corner.ctl
echo "gain_db = $&passband_db"
echo "f3db_mhz = $&corner_mhz"

* print the response at a few frequencies
let response_db = 20*log10(response)
meas ac response_1mhz_db find response_db at=1meg
meas ac response_10mhz_db find response_db at=10meg
meas ac response_20mhz_db find response_db at=20meg
meas ac response_40mhz_db find response_db at=40meg
meas ac response_60mhz_db find response_db at=60meg
meas ac response_100mhz_db find response_db at=100meg
.endc
.end
