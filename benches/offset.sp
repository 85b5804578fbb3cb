Input offset from power-up
.include ../cells/bblpf.spice
.include lib/code.inc
.include lib/filter_probed.inc
.include lib/stimulus.inc
.param vdiff=0 vos_series=0

* supply ramp with both inputs at the source common mode
vsupply vdd 0 pwl(0 0 1u {vdd})

.tran 2n 6u

.control
set num_threads=1
run

* read the virtual-ground difference and the output once everything has settled
let vx_difference = v(vxp) - v(vxn)
let vod = v(ota_outp) - v(ota_outn)
meas tran vx_volts avg vx_difference from=5u to=6u
meas tran vod_volts avg vod from=5u to=6u
meas tran tail_amps avg i(vtail) from=5u to=6u
let tail_ma = tail_amps*1e3
echo "tail_ma = $&tail_ma"
if tail_ma < 0.54
  echo "ERROR: tail current below its window, no figure printed"
  quit 1
end
set vx_value = "$&vx_volts"
set vod_value = "$&vod_volts"

* add the part of the offset that the finite loaded gain leaves at the OTA input
* The virtual-ground difference alone reads Vos T/(1 + T), about 5% low at tt. An operating point
* takes a ramp's value at time zero whatever its DC value, so the ramp is made flat at the final
* supply first, and the tail current is checked again before the gain is read.
let supply_final = v(vdd)[length(time) - 1]
alter @vsupply[pwl] = [ 0 $&supply_final 1e-6 $&supply_final ]
op
let tail_op_ma = i(vtail)*1e3
echo "tail_op_ma = $&tail_op_ma"
if tail_op_ma < 0.54
  echo "ERROR: tail current below its window in the operating point, no figure printed"
  quit 1
end
ac lin 1 1k 1k
let loaded_gain = real((v(ota_outp) - v(ota_outn))/(v(ota_inp) - v(vxp)))
let vos_mv = ($vx_value + $vod_value/loaded_gain)*1e3
echo "loaded_gain = $&loaded_gain"
echo "vos_mv = $&vos_mv"
.endc
.end
