* Constant-gm bias
.subckt bias vdd vss vbn vbp

* Beta-multiplier core on a replica of the input pair
* The core's NMOS are one-finger copies of the OTA's composite pair at about the pair's current
* density, so the loop that holds gm times R holds it for the pair itself. A core of long devices
* held only its own gm and left the pair's gm a fifth low at ss_cold.
xcore_src ncore_mid ncore vss vss sg13_lv_nmos w=8.8u l=0.15u ng=1 ; one finger of the pair's source unit at 62.5 uA
xcore_drn ncore ncore ncore_mid vss sg13_lv_nmos w=105.6u l=0.15u ng=12 ; m=12 drain unit, as in the pair
xref_wide_src nref_mid ncore nref vss sg13_lv_nmos w=35.2u l=0.15u ng=4 ; four fingers, density ratio 4 to the core diode
xref_wide_drn pgate ncore nref_mid vss sg13_lv_nmos w=422.4u l=0.15u ng=48 ; drain unit of the four fingers
xref_res nref vss vss rppd w=1u l=4.143u b=0 ; 1.08 kOhm sets 62.5 uA at tt, same width as the network resistors so gm times R holds
xref_load_src pgate_mid pgate vdd vdd sg13_lv_pmos w=25u l=0.3u ng=5 ; 5 slices, diode of the 62.5 uA branch
xref_load_drn pgate pgate pgate_mid vdd sg13_lv_pmos w=100u l=0.3u ng=20 ; 5 slices, drain unit
xcore_feed_src core_feed_mid pgate vdd vdd sg13_lv_pmos w=25u l=0.3u ng=5 ; 5 slices, feed the core diode
xcore_feed_drn ncore pgate core_feed_mid vdd sg13_lv_pmos w=100u l=0.3u ng=20 ; 5 slices, drain unit

* Contract vbn diode
xvbn_diode vbn vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; contract vbn diode, 4 units at 100 uA
xvbn_feed_src vbn_feed_mid pgate vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 ; 8 slices, feed the vbn diode
xvbn_feed_drn vbn pgate vbn_feed_mid vdd sg13_lv_pmos w=160u l=0.3u ng=32 ; 8 slices, drain unit

* Cascode bias at two NMOS gate drops
* The vbp sink is cascoded so that its drain sits at the vbn diode voltage. Without it the sink
* runs 15% above the diode current at tt because of the drain-induced threshold shift at l=1u.
xcascode_bias_src cascode_bias_mid pgate vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 ; 2 slices, 25 uA
xcascode_bias_drn vcas pgate cascode_bias_mid vdd sg13_lv_pmos w=40u l=0.3u ng=8 ; 2 slices, drain unit
xcascode_top vcas vcas vcas_mid vss sg13_lv_nmos w=10u l=1u ng=1 ; 1 unit at 25 uA, same density as the cascode
xcascode_bottom vcas_mid vcas_mid vss vss sg13_lv_nmos w=10u l=1u ng=1 ; 1 unit at 25 uA, same density as the vbn diode

* Output vbp diode and its sink
xvbp_sink vbp_sink vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; 4 units copy the vbn diode current
xvbp_cascode vbp vcas vbp_sink vss sg13_lv_nmos w=40u l=1u ng=4 ; 4 units hold the sink drain near vbn
xvbp_diode_src vbp_mid vbp vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 ; contract vbp diode, 12 load slices at 100 uA
xvbp_diode_drn vbp vbp vbp_mid vdd sg13_lv_pmos w=360u l=0.3u ng=72 ; m=6 drain unit, as in the loads

* Start-up
* The hold capacitor keeps start_gate at vss while the supply ramps, so xstart pushes current into the core diode.
* Once the core runs, the sense slice charges start_gate to vdd and xstart carries no current.
xstart ncore start_gate vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ; weak, a few uA while the supply ramps
xstart_sense_src start_sense_mid pgate vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 ; 1 slice, 12.5 uA charges the hold capacitor in tens of ns
xstart_sense_drn start_gate pgate start_sense_mid vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; 1 slice, drain unit
xstart_hold start_gate vss cap_cmim w=14u l=14u ; 0.3 pF, ten times the gate and junction coupling to vdd

* Wire loads
xwire_vbn vbn vss cparasitic c=20f ; route to the tail devices
xwire_vbp vbp vss cparasitic c=20f ; route to the load devices
xwire_pgate pgate vss cparasitic c=10f ; five mirror gates
xwire_ncore ncore vss cparasitic c=8f ; core and start-up route
xwire_core_mid ncore_mid vss cparasitic c=2f ; composite midpoint
xwire_ref_mid nref_mid vss cparasitic c=3f ; composite midpoint
xwire_nref nref vss cparasitic c=3f ; short
xwire_vcas vcas vss cparasitic c=5f ; short
xwire_sink vbp_sink vss cparasitic c=3f ; short
xwire_start start_gate vss cparasitic c=3f ; short

.ends bias
