* Bias and enable of the second-order stage
.subckt biquad_bias vdd vss enable vbp biquad_vbn biquad_vbp enable_b vcmfb1 vcmfb2

* invert the enable
xinv_n enable_b enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a few small gates
xinv_p enable_b enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_n

* feed the stage's own vbn diode from a copy of the load contract
* The stage has bias lines of its own, so that turning it on or off never shares charge with the
* first stage's. Each switch sits in a copy's drain, where the copy's gate charge on vbp hardly
* changes when the leg stops.
xfeed_src feed_mid vbp vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 ; 12 slices of the vbp contract, 100 uA
xfeed_drn feed vbp feed_mid vdd sg13_lv_pmos w=360u l=0.3u ng=72 ; m=6 drain unit, as the vbp diode's
xfeed_switch biquad_vbn enable_b feed vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; on while enabled, about 50 mV at 100 uA at tt
xvbn_diode biquad_vbn biquad_vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; the vbn contract, 4 units at 100 uA
xvbn_hold biquad_vbn enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; tails off while disabled

* bias the cascode at two gate drops
xcascode_feed_src cascode_feed_mid vbp vdd vdd sg13_lv_pmos w=15u l=0.3u ng=3 ; 3 slices, 25 uA
xcascode_feed_drn cascode_feed vbp cascode_feed_mid vdd sg13_lv_pmos w=90u l=0.3u ng=18 ; m=6 drain unit
xcascode_switch vcas enable_b cascode_feed vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; on while enabled
xcascode_top vcas vcas vcas_mid vss sg13_lv_nmos w=10u l=1u ng=1 ; 1 unit at 25 uA, as in the bias
xcascode_bottom vcas_mid vcas_mid vss vss sg13_lv_nmos w=10u l=1u ng=1 ; as xcascode_top
xcascode_hold vcas enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; cascode off while disabled

* copy vbn into the stage's vbp diode
* The sink is cascoded so that its drain sits at the vbn diode's voltage, as in the bias. A plain
* 1 um sink runs about 15% high there.
xsink sink biquad_vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; 4 units copy the vbn diode
xsink_cascode biquad_vbp vcas sink vss sg13_lv_nmos w=40u l=1u ng=4 ; holds the sink's drain near vbn
xvbp_diode_src vbp_mid biquad_vbp vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 ; the vbp contract, 12 slices at 100 uA
xvbp_diode_drn biquad_vbp biquad_vbp vbp_mid vdd sg13_lv_pmos w=360u l=0.3u ng=72 ; m=6 drain unit, as in the bias
xvbp_hold biquad_vbp enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; fixed loads off while disabled

* hold the controlled load halves off
* With the CMFBs' tails off their diodes carry no current and vcmfb would float a threshold below
* vdd, where the controlled halves still leak. Pulling it to vdd turns them fully off.
xhold_cmfb1 vcmfb1 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; one junction on the common-mode loop's node
xhold_cmfb2 vcmfb2 enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as xhold_cmfb1

* add wire loads
xwire_enable_b enable_b vss cparasitic c=5f ; inverter to the holds and the network's switches
xwire_biquad_vbn biquad_vbn vss cparasitic c=30f ; route to three tails and two CMFBs
xwire_biquad_vbp biquad_vbp vss cparasitic c=30f ; route to three load arrays
xwire_vcas vcas vss cparasitic c=3f ; short
xwire_sink sink vss cparasitic c=3f ; short

.ends biquad_bias
