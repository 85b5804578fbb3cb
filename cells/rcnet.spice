* Input and feedback network
.subckt rcnet vinp vinn vxp vxn voutp voutn vss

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

* Feedback capacitor, p half
* The top plate (PLUS) faces the virtual ground because the bottom plate carries the larger
* capacitance to substrate, which the OTA output drives more easily than vxp tolerates.
xcf_p vxp voutp cap_cmim w=9.95u l=9.95u ; 0.15 pF, trimmed for a 20.35 MHz closed-loop corner at tt with the OTA extracted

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

* Feedback capacitor, n half
xcf_n vxn voutn cap_cmim w=9.95u l=9.95u ; matches xcf_p, same orientation

* Wire loads
xwire_vxp vxp vss cparasitic c=4f ; short virtual-ground strap to the OTA input
xwire_vxn vxn vss cparasitic c=4f ; short virtual-ground strap to the OTA input
xwire_voutp voutp vss cparasitic c=15f ; output route plus the MIM bottom plate to substrate
xwire_voutn voutn vss cparasitic c=15f ; output route plus the MIM bottom plate to substrate

.ends rcnet
