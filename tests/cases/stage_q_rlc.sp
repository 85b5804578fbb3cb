Second-order RLC low-pass with a known f0 and Q
* f0 = 1/(2 pi sqrt(L C)) = 10 MHz, Q = sqrt(L/C)/R
.param inductance=2.533u capacitance=100p resistance=159.15
vin in 0 dc 0 ac 1
rseries in mid {resistance}
lseries mid out {inductance}
cshunt out 0 {capacitance}
.control
ac dec 200 100k 100meg
let stage = v(out)/v(in)
.include ../../benches/lib/stage_q.ctl
echo "stage_q = $&stage_q"
echo "stage_f0_mhz = $&stage_f0_mhz"
echo "stage_gain_db = $&stage_gain_db"
.endc
.end
