Idle supply current
.include ../cells/bblpf.spice
.include lib/code.inc

vsupply vdd 0 pwl(0 0 1u {vdd})
vin_cm in_cm 0 dc 0.9
rsource_p in_cm vinp 100
rsource_n in_cm vinn 100
vref_cm ref_cm 0 dc 0.8
rref_cm ref_cm vocm 1k
xdut vdd 0 vinp vinn voutp voutn vocm code5 code4 code3 code2 code1 code0 bblpf
cload voutp voutn 1p

.tran 2n 8u

.control
set num_threads=1
run

* average over the last microsecond, long after the ramp
meas tran idd_avg avg i(vsupply) from=7u to=8u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
