* Constant-gm bias
.subckt bias vdd vss vbn vbp

* Beta-multiplier core on a replica of the input pair
* The core's NMOS are composites of the pair's own units (L_u=0.15u, m=12) at about the pair's
* current density, so the loop that holds gm times R holds it for the pair itself. A core of long
* devices held only its own gm and left the pair's gm a fifth low at ss_cold. Each side is split
* into separate instances because the kit draws a 2 nm length error per instance, which at 0.15 um
* would move the current by 4% for each undivided source unit.
xcore_src1 ncore_mid1 ncore vss vss sg13_lv_nmos w=2.2u l=0.15u ng=1 ; quarter of one pair finger, the four carry 62.5 uA
xcore_drn1 ncore ncore ncore_mid1 vss sg13_lv_nmos w=26.4u l=0.15u ng=3 ; m=12 drain unit, as in the pair
xcore_src2 ncore_mid2 ncore vss vss sg13_lv_nmos w=2.2u l=0.15u ng=1 ; matches xcore_src1
xcore_drn2 ncore ncore ncore_mid2 vss sg13_lv_nmos w=26.4u l=0.15u ng=3 ; matches xcore_drn1
xcore_src3 ncore_mid3 ncore vss vss sg13_lv_nmos w=2.2u l=0.15u ng=1 ; matches xcore_src1
xcore_drn3 ncore ncore ncore_mid3 vss sg13_lv_nmos w=26.4u l=0.15u ng=3 ; matches xcore_drn1
xcore_src4 ncore_mid4 ncore vss vss sg13_lv_nmos w=2.2u l=0.15u ng=1 ; matches xcore_src1
xcore_drn4 ncore ncore ncore_mid4 vss sg13_lv_nmos w=26.4u l=0.15u ng=3 ; matches xcore_drn1
xref_wide_src1 nref_mid1 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; two pair fingers, the eight give density ratio 16 and 0.15 V across the resistor
xref_wide_drn1 pgate ncore nref_mid1 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; m=12 drain unit
xref_wide_src2 nref_mid2 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn2 pgate ncore nref_mid2 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src3 nref_mid3 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn3 pgate ncore nref_mid3 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src4 nref_mid4 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn4 pgate ncore nref_mid4 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src5 nref_mid5 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn5 pgate ncore nref_mid5 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src6 nref_mid6 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn6 pgate ncore nref_mid6 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src7 nref_mid7 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn7 pgate ncore nref_mid7 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_wide_src8 nref_mid8 ncore nref vss sg13_lv_nmos w=17.6u l=0.15u ng=2 ; matches xref_wide_src1
xref_wide_drn8 pgate ncore nref_mid8 vss sg13_lv_nmos w=211.2u l=0.15u ng=24 ; matches xref_wide_drn1
xref_res nref vss vss rppd w=1u l=8.997u b=0 ; 2.35 kOhm sets 62.5 uA at tt, same width as the network resistors so gm times R holds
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
xwire_nref nref vss cparasitic c=8f ; strap under the eight wide sources
xwire_vcas vcas vss cparasitic c=5f ; short
xwire_sink vbp_sink vss cparasitic c=3f ; short
xwire_start start_gate vss cparasitic c=3f ; short

.ends bias
