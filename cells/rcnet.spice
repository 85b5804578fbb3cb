* Input and feedback network
.subckt rcnet vinp vinn vxp vxn voutp voutn vdd vss code5 code4 code3 code2 code1 code0

* Input resistor, p half
* Segments are 1 um wide. Flicker noise is negligible at 1 MHz for any width at the 1.8 uA that
* flows here, and 1 um keeps the body capacitance near 21 fF per Rf with a 1% width draw per segment.
xrin_p1 vinp rin_p1 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment, four in series give Rin = 18 kOhm
xrin_p2 rin_p1 rin_p2 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment
xrin_p3 rin_p2 rin_p3 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment
xrin_p4 rin_p3 vxp vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment

* Feedback resistor, p half
xrf_p1 vxp rf_p1 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment, eight in series give Rf = 38 kOhm
xrf_p2 rf_p1 rf_p2 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p3 rf_p2 rf_p3 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p4 rf_p3 rf_p4 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p5 rf_p4 rf_p5 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p6 rf_p5 rf_p6 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p7 rf_p6 rf_p7 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_p8 rf_p7 voutp vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment

* Feedback capacitor bank, p half
* Every capacitor is made of 1.5 um x 1.5 um MIM units (3.6 fF), so the branches keep an exact
* binary ratio, perimeter included. The top plate (PLUS) faces the virtual ground because the
* bottom plate carries the larger capacitance to substrate, which the OTA output drives more
* easily than vxp tolerates. Each switch sits between its branch and vxp, where the voltage barely
* moves, so its on-resistance does not follow the signal. Its gate is at vss when on, which gives
* the same V_SG at every code. Each switch has 1.5 um of width for every unit of its branch, 5 kOhm
* a unit at ss, -40 C, 1.32 V with vxp at 0.8 V, so every branch's time constant is 18 ps or less.
* A weak NMOS on the same gate holds an open branch at vss. Left floating, the branch node made
* the operating point fail in some mismatch samples, and in silicon it would drift with leakage.
* A keeper of minimum length grounds the open branches' MIM at the loop's crossover and cost 1.5%
* of the loaded UGF, so it is long.
xcf_p vxp voutp cap_cmim w=1.5u l=1.5u m=14 ; fixed 51 fF, 0.34 times the untrimmed 0.15 pF, so the fast, hot, high-passive point reaches 20 MHz near code 8
xcb_p0 bank_p0 voutp cap_cmim w=1.5u l=1.5u m=1 ; bit 0, one unit moves the corner by 1.5% or less
xcb_p1 bank_p1 voutp cap_cmim w=1.5u l=1.5u m=2 ; bit 1
xcb_p2 bank_p2 voutp cap_cmim w=1.5u l=1.5u m=4 ; bit 2
xcb_p3 bank_p3 voutp cap_cmim w=1.5u l=1.5u m=8 ; bit 3
xcb_p4 bank_p4 voutp cap_cmim w=1.5u l=1.5u m=16 ; bit 4
xcb_p5 bank_p5 voutp cap_cmim w=1.5u l=1.5u m=32 ; bit 5, full scale 278 fF is 1.85 times 0.15 pF
xsw_p0 bank_p0 gate_p0 vxp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; one unit's width
xsw_p1 bank_p1 gate_p1 vxp vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; two units
xsw_p2 bank_p2 gate_p2 vxp vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; four units in 3 um fingers
xsw_p3 bank_p3 gate_p3 vxp vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; eight units
xsw_p4 bank_p4 gate_p4 vxp vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; sixteen units
xsw_p5 bank_p5 gate_p5 vxp vdd sg13_lv_pmos w=48u l=0.13u ng=16 ; thirty-two units
xkeep_p0 bank_p0 gate_p0 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; weak, so an open branch floats above a few MHz
xkeep_p1 bank_p1 gate_p1 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; as xkeep_p0
xkeep_p2 bank_p2 gate_p2 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; as xkeep_p0
xkeep_p3 bank_p3 gate_p3 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; as xkeep_p0
xkeep_p4 bank_p4 gate_p4 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; as xkeep_p0
xkeep_p5 bank_p5 gate_p5 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; as xkeep_p0

* Input resistor, n half
xrin_n1 vinn rin_n1 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment, four in series give Rin = 18 kOhm
xrin_n2 rin_n1 rin_n2 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment
xrin_n3 rin_n2 rin_n3 vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment
xrin_n4 rin_n3 vxn vss rppd w=1u l=17.24u b=0 ; 4.5 kOhm segment

* Feedback resistor, n half
xrf_n1 vxn rf_n1 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment, eight in series give Rf = 38 kOhm
xrf_n2 rf_n1 rf_n2 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n3 rf_n2 rf_n3 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n4 rf_n3 rf_n4 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n5 rf_n4 rf_n5 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n6 rf_n5 rf_n6 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n7 rf_n6 rf_n7 vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment
xrf_n8 rf_n7 voutn vss rppd w=1u l=18.22u b=0 ; 4.75 kOhm segment

* Feedback capacitor bank, n half
xcf_n vxn voutn cap_cmim w=1.5u l=1.5u m=14 ; matches xcf_p, same orientation
xcb_n0 bank_n0 voutn cap_cmim w=1.5u l=1.5u m=1 ; matches xcb_p0
xcb_n1 bank_n1 voutn cap_cmim w=1.5u l=1.5u m=2 ; matches xcb_p1
xcb_n2 bank_n2 voutn cap_cmim w=1.5u l=1.5u m=4 ; matches xcb_p2
xcb_n3 bank_n3 voutn cap_cmim w=1.5u l=1.5u m=8 ; matches xcb_p3
xcb_n4 bank_n4 voutn cap_cmim w=1.5u l=1.5u m=16 ; matches xcb_p4
xcb_n5 bank_n5 voutn cap_cmim w=1.5u l=1.5u m=32 ; matches xcb_p5
xsw_n0 bank_n0 gate_n0 vxn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches xsw_p0
xsw_n1 bank_n1 gate_n1 vxn vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; matches xsw_p1
xsw_n2 bank_n2 gate_n2 vxn vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; matches xsw_p2
xsw_n3 bank_n3 gate_n3 vxn vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; matches xsw_p3
xsw_n4 bank_n4 gate_n4 vxn vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; matches xsw_p4
xsw_n5 bank_n5 gate_n5 vxn vdd sg13_lv_pmos w=48u l=0.13u ng=16 ; matches xsw_p5
xkeep_n0 bank_n0 gate_n0 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p0
xkeep_n1 bank_n1 gate_n1 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p1
xkeep_n2 bank_n2 gate_n2 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p2
xkeep_n3 bank_n3 gate_n3 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p3
xkeep_n4 bank_n4 gate_n4 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p4
xkeep_n5 bank_n5 gate_n5 vss vss sg13_lv_nmos w=0.15u l=5u ng=1 ; matches xkeep_p5

* Switch drivers
* One inverter per bit and half, so a code pin sees only two small gates and each half's switches
* turn over together. The largest switch gate is about 60 fF, which this size charges in about
* 0.1 ns.
xinv_p0n gate_p0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pulls the gate to vss, switch on
xinv_p0p gate_p0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; pulls the gate to vdd, switch off
xinv_p1n gate_p1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xinv_p0n
xinv_p1p gate_p1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_p0p
xinv_p2n gate_p2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xinv_p0n
xinv_p2p gate_p2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_p0p
xinv_p3n gate_p3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xinv_p0n
xinv_p3p gate_p3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_p0p
xinv_p4n gate_p4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xinv_p0n
xinv_p4p gate_p4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_p0p
xinv_p5n gate_p5 code5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; as xinv_p0n
xinv_p5p gate_p5 code5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xinv_p0p
xinv_n0n gate_n0 code0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p0n
xinv_n0p gate_n0 code0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p0p
xinv_n1n gate_n1 code1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p1n
xinv_n1p gate_n1 code1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p1p
xinv_n2n gate_n2 code2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p2n
xinv_n2p gate_n2 code2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p2p
xinv_n3n gate_n3 code3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p3n
xinv_n3p gate_n3 code3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p3p
xinv_n4n gate_n4 code4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p4n
xinv_n4p gate_n4 code4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p4p
xinv_n5n gate_n5 code5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xinv_p5n
xinv_n5p gate_n5 code5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches xinv_p5p

* Wire loads
xwire_vxp vxp vss cparasitic c=4f ; short virtual-ground strap to the OTA input
xwire_vxn vxn vss cparasitic c=4f ; short virtual-ground strap to the OTA input
xwire_voutp voutp vss cparasitic c=15f ; output route plus the MIM bottom plate to substrate
xwire_voutn voutn vss cparasitic c=15f ; output route plus the MIM bottom plate to substrate
xwire_bank_p0 bank_p0 vss cparasitic c=1f ; branch to its switch
xwire_bank_p1 bank_p1 vss cparasitic c=1f ; branch to its switch
xwire_bank_p2 bank_p2 vss cparasitic c=1f ; branch to its switch
xwire_bank_p3 bank_p3 vss cparasitic c=1f ; branch to its switch
xwire_bank_p4 bank_p4 vss cparasitic c=2f ; branch to its switch
xwire_bank_p5 bank_p5 vss cparasitic c=3f ; branch to its switch
xwire_bank_n0 bank_n0 vss cparasitic c=1f ; branch to its switch
xwire_bank_n1 bank_n1 vss cparasitic c=1f ; branch to its switch
xwire_bank_n2 bank_n2 vss cparasitic c=1f ; branch to its switch
xwire_bank_n3 bank_n3 vss cparasitic c=1f ; branch to its switch
xwire_bank_n4 bank_n4 vss cparasitic c=2f ; branch to its switch
xwire_bank_n5 bank_n5 vss cparasitic c=3f ; branch to its switch
xwire_gate_p0 gate_p0 vss cparasitic c=1f ; inverter to its switch
xwire_gate_p1 gate_p1 vss cparasitic c=1f ; inverter to its switch
xwire_gate_p2 gate_p2 vss cparasitic c=1f ; inverter to its switch
xwire_gate_p3 gate_p3 vss cparasitic c=1f ; inverter to its switch
xwire_gate_p4 gate_p4 vss cparasitic c=1f ; inverter to its switch
xwire_gate_p5 gate_p5 vss cparasitic c=2f ; inverter to its switch
xwire_gate_n0 gate_n0 vss cparasitic c=1f ; inverter to its switch
xwire_gate_n1 gate_n1 vss cparasitic c=1f ; inverter to its switch
xwire_gate_n2 gate_n2 vss cparasitic c=1f ; inverter to its switch
xwire_gate_n3 gate_n3 vss cparasitic c=1f ; inverter to its switch
xwire_gate_n4 gate_n4 vss cparasitic c=1f ; inverter to its switch
xwire_gate_n5 gate_n5 vss cparasitic c=2f ; inverter to its switch

.ends rcnet
