* OTA of the second-order stage
.subckt biquad_ota vdd vss inp inn outp outn vbn vbp vcmfb

* sink the tail current
xtail tail vbn vss vss sg13_lv_nmos w=320u l=1u ng=32 ; 32 units of the vbn contract, 800 uA; two instances in parallel drive the 1 pF load with about 300 MHz of loop crossover

* steer with the composite pair
* The pair keeps the first stage's 8.8 um finger and current density, but with m=2 its input
* capacitance stays below the integrating capacitor, so the feedback factor stays near 0.8. The
* first stage's m=12 gives a few pF, and the integrator's loop gain near 1 at 20 MHz.
xsp xp inp tail vss sg13_lv_nmos w=70.4u l=0.15u ng=8 ; source unit, 8 fingers of the first stage's 8.8 um at 5.7 uA/um
xdp outn inp xp vss sg13_lv_nmos w=140.8u l=0.15u ng=16 ; drain unit, m=2; the integrators need phase at 20 MHz more than DC gain
xsn xn inn tail vss sg13_lv_nmos w=70.4u l=0.15u ng=8 ; matches xsp
xdn outp inn xn vss sg13_lv_nmos w=140.8u l=0.15u ng=16 ; matches xdp

* cancel part of the drain units' Cgd
* A dummy of half the drain unit, as in the first stage, lowers Q by 6% and the output
* integrator's crossover by 10%. A quarter keeps most of the cancellation.
xnp inp outp inp vss sg13_lv_nmos w=35.2u l=0.15u ng=4 ; a quarter of the drain unit at the same finger
xnn inn outn inn vss sg13_lv_nmos w=35.2u l=0.15u ng=4 ; matches xnp

* source the fixed load halves
xlfsp yfp vbp vdd vdd sg13_lv_pmos w=150u l=0.3u ng=30 ; 24 slices of the vbp contract at 8.3 uA each, the first stage's density for the same headroom at a 0.925 V output
xlfdp outp vbp yfp vdd sg13_lv_pmos w=300u l=0.3u ng=60 ; drain unit, m=2; m=6 put about 1 pF of drain on each output
xlfsn yfn vbp vdd vdd sg13_lv_pmos w=150u l=0.3u ng=30 ; matches xlfsp
xlfdn outn vbp yfn vdd sg13_lv_pmos w=300u l=0.3u ng=60 ; matches xlfdp

* source the controlled load halves
xlcsp ycp vcmfb vdd vdd sg13_lv_pmos w=150u l=0.3u ng=30 ; 24 slices, 1.5 times the CMFB diode
xlcdp outp vcmfb ycp vdd sg13_lv_pmos w=300u l=0.3u ng=60 ; drain unit of the 24 slices
xlcsn ycn vcmfb vdd vdd sg13_lv_pmos w=150u l=0.3u ng=30 ; matches xlcsp
xlcdn outn vcmfb ycn vdd sg13_lv_pmos w=300u l=0.3u ng=60 ; matches xlcdp

* add wire loads
xwire_outp outp vss cparasitic c=10f ; drain strap to the network
xwire_outn outn vss cparasitic c=10f ; drain strap to the network
xwire_tail tail vss cparasitic c=5f ; source strap
xwire_xp xp vss cparasitic c=2f ; midpoint strap
xwire_xn xn vss cparasitic c=2f ; midpoint strap
xwire_inp inp vss cparasitic c=3f ; gate strap
xwire_inn inn vss cparasitic c=3f ; gate strap
xwire_yfp yfp vdd cparasitic c=2f ; load midpoint
xwire_yfn yfn vdd cparasitic c=2f ; load midpoint
xwire_ycp ycp vdd cparasitic c=2f ; load midpoint
xwire_ycn ycn vdd cparasitic c=2f ; load midpoint

.ends biquad_ota
