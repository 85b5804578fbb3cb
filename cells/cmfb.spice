* CMFB amplifier
.subckt cmfb vdd vss outp outn vocm vbn vcmfb

* sink the tail currents
xtp sp vbn vss vss sg13_lv_nmos w=50u l=1u ng=5 ; 5 units of the vbn contract, 125 uA, so a pair steers the 0.5 Vppd swing without running dry
xtn sn vbn vss vss sg13_lv_nmos w=50u l=1u ng=5 ; matches xtp

* compare each output with vocm
* Each pair must stay linear over the whole output swing. A wide undegenerated pair compressed at
* the peaks of a 0.5 Vppd tone and lost sense gain, so the output common mode drifted from vocm.
xop vmirror outp op_source vss sg13_lv_nmos w=25u l=1u ng=5 ; l=1u for a low threshold, narrow for a 0.12 V overdrive that widens the linear range and lowers the source, so 0.12 V of V_DS is left at the swing's top when slow and cold
xrp vcmfb vocm rp_source vss sg13_lv_nmos w=25u l=1u ng=5 ; matches xop
xon vmirror outn on_source vss sg13_lv_nmos w=25u l=1u ng=5 ; matches xop
xrn vcmfb vocm rn_source vss sg13_lv_nmos w=25u l=1u ng=5 ; matches xop

* degenerate the pairs
xdeg_op op_source sp vss rppd w=1.25u l=2u b=0 ; 0.47 kOhm, 0.4/gm, sets the sense gain together with the mirror
xdeg_rp rp_source sp vss rppd w=1.25u l=2u b=0 ; matches xdeg_op
xdeg_on on_source sn vss rppd w=1.25u l=2u b=0 ; matches xdeg_op
xdeg_rn rn_source sn vss rppd w=1.25u l=2u b=0 ; matches xdeg_op

* fold the output-side current onto vcmfb
* The output-side drains are mirrored into vcmfb instead of being dumped, which doubles the sense
* gain for the same tail current. Plain short devices keep the mirror's pole above 1 GHz, well
* clear of the loop's 40 MHz crossover.
xmirror_in vmirror vmirror vdd vdd sg13_lv_pmos w=35u l=0.2u ng=7 ; V_SG within 25 mV of the vcmfb diode's, so both drains of a pair sit alike and the mirror copies at equal V_SD
xmirror_out vcmfb vmirror vdd vdd sg13_lv_pmos w=35u l=0.2u ng=7 ; matches xmirror_in

* set the vcmfb diode current
* The sink is a replica of one pair with both gates on vocm, so its tail sees the drain voltage
* of the pairs' tails and tracks them over supply and corner. Its tail is 2% wider than five
* units, which centres the common-mode error between the fast, hot, low-supply corner at a
* 0.9 V source common mode and the slow, cold corners at 0.8 V.
xsink_tail sink vbn vss vss sg13_lv_nmos w=51u l=1u ng=5 ; 5 units of the vbn contract and 2% more to centre the CM error
xsink_a vcmfb vocm sink_a_source vss sg13_lv_nmos w=25u l=1u ng=5 ; matches xrp
xsink_b vcmfb vocm sink_b_source vss sg13_lv_nmos w=25u l=1u ng=5 ; matches xrp
xdeg_sink_a sink_a_source sink vss rppd w=1.25u l=2u b=0 ; matches xdeg_rp
xdeg_sink_b sink_b_source sink vss rppd w=1.25u l=2u b=0 ; matches xdeg_rp

* mirror into the controlled load halves
xdcs ydc vcmfb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=16 ; 16 load slices at about 130 uA, which the OTA's 90 controlled slices copy 5.6 times
xdcd vcmfb vcmfb ydc vdd sg13_lv_pmos w=480u l=0.3u ng=96 ; m=6 drain unit of the 16 slices

* add wire loads
xwsp sp vss cparasitic c=5f ; tail node
xwsn sn vss cparasitic c=5f ; tail node
xwsink sink vss cparasitic c=5f ; replica tail node
xwop op_source vss cparasitic c=3f ; resistor to source
xwrp rp_source vss cparasitic c=3f ; resistor to source
xwon on_source vss cparasitic c=3f ; resistor to source
xwrn rn_source vss cparasitic c=3f ; resistor to source
xwsa sink_a_source vss cparasitic c=3f ; resistor to source
xwsb sink_b_source vss cparasitic c=3f ; resistor to source
xwcm vcmfb vss cparasitic c=12f ; diode, mirror and replica to the OTA gate line
xwmi vmirror vss cparasitic c=5f ; mirror gate line
xwdc ydc vdd cparasitic c=3f ; diode midpoint

.ends cmfb
