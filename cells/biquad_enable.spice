* Enable of the second-order stage
.subckt biquad_enable vdd vss enable vbn vbp biquad_vbn biquad_vbp vcmfb1 vcmfb2

* invert the enable
xinv_n enable_b enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives four small gates
xinv_p enable_b enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_n

* pass vbn to the stage's tails, or hold them at vss
xpass_vbn_n vbn enable biquad_vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 ; a few kOhm into the tails' gates settles in tens of ns
xpass_vbn_p vbn enable_b biquad_vbn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xpass_vbn_n
xhold_vbn biquad_vbn enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tails off, so the stage draws no current

* pass vbp to the fixed load halves, or hold them at vdd
xpass_vbp_n vbp enable biquad_vbp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xpass_vbn_n
xpass_vbp_p vbp enable_b biquad_vbp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xpass_vbn_n
xhold_vbp biquad_vbp enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fixed loads off

* hold the controlled load halves off
* With the CMFB's tails off, its diode carries no current and vcmfb would float a threshold
* below vdd, where the controlled halves still leak. Pulling it to vdd turns them fully off.
xhold_cmfb1 vcmfb1 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one junction on the common-mode loop's node
xhold_cmfb2 vcmfb2 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xhold_cmfb1

* add wire loads
xwire_enable_b enable_b vss cparasitic c=2f ; short
xwire_biquad_vbn biquad_vbn vss cparasitic c=30f ; route to three tails and two CMFBs
xwire_biquad_vbp biquad_vbp vss cparasitic c=30f ; route to three load arrays

.ends biquad_enable
