* OTA core
.subckt ota vdd vss inp inn outp outn vbn vbp vcmfb

* sink the tail current
xtail tail vbn vss vss sg13_lv_nmos w=600u l=1u ng=60 ; 60 units of the vbn contract, 1.5 mA, so the range's slowest point keeps 290 MHz of loaded UGF

* steer with the composite pair
xsp xp inp tail vss sg13_lv_nmos w=132u l=0.15u ng=15 ; source unit, L_u=0.15u for the halo threshold that keeps the drain unit saturated at a 0.675 V output at 1.14 V and 85 C
xdp outn inp xp vss sg13_lv_nmos w=1584u l=0.15u ng=180 ; drain unit, m=12; a larger m adds output capacitance faster than it adds gain
xsn xn inn tail vss sg13_lv_nmos w=132u l=0.15u ng=15 ; matches xsp
xdn outp inn xn vss sg13_lv_nmos w=1584u l=0.15u ng=180 ; matches xdp

* cancel the drain units' Cgd
* Each dummy has its gate on one output and drain and source on the opposite input, so its two
* overlaps cancel a drain unit's Cgd in differential mode. The diffusions sit on the input, where
* their junction capacitance costs less bandwidth than on the output. The gate stays at least
* 0.2 V below threshold over the whole swing, so the channel never forms. A dummy wider than half
* the drain unit over-cancels and takes the loop's phase margin below 60 degrees.
xnp inp outp inp vss sg13_lv_nmos w=792u l=0.15u ng=90 ; half the drain unit width at the same finger, two overlaps
xnn inn outn inn vss sg13_lv_nmos w=792u l=0.15u ng=90 ; matches xnp

* source the fixed load halves
xlfsp yfp vbp vdd vdd sg13_lv_pmos w=225u l=0.3u ng=45 ; 45 slices of the vbp contract at 8.3 uA each, 375 uA; the low density keeps the load saturated at a 0.925 V output at 1.14 V and 85 C
xlfdp outp vbp yfp vdd sg13_lv_pmos w=1350u l=0.3u ng=270 ; drain unit, m=6 of the 45 slices
xlfsn yfn vbp vdd vdd sg13_lv_pmos w=225u l=0.3u ng=45 ; matches xlfsp
xlfdn outn vbp yfn vdd sg13_lv_pmos w=1350u l=0.3u ng=270 ; matches xlfdp

* source the controlled load halves
xlcsp ycp vcmfb vdd vdd sg13_lv_pmos w=225u l=0.3u ng=45 ; 45 slices, 3.75 times the CMFB diode
xlcdp outp vcmfb ycp vdd sg13_lv_pmos w=1350u l=0.3u ng=270 ; drain unit of the 45 slices
xlcsn ycn vcmfb vdd vdd sg13_lv_pmos w=225u l=0.3u ng=45 ; matches xlcsp
xlcdn outn vcmfb ycn vdd sg13_lv_pmos w=1350u l=0.3u ng=270 ; matches xlcdp

.ends ota
