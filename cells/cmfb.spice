* CMFB amplifier
.subckt cmfb vdd vss outp outn vocm vbn vcmfb

* sink the tail currents
xtp sp vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; 4 units of the vbn contract, 100 uA
xtn sn vbn vss vss sg13_lv_nmos w=40u l=1u ng=4 ; 4 units of the vbn contract, 100 uA

* compare each output with vocm
xop vdum outp sp vss sg13_lv_nmos w=40u l=1u ng=4 ; l=1u for a threshold near 0.3 V so the tail stays saturated with 0.675 V inputs when slow and cold, w for a CM error within 10 mV
xrp vcmfb vocm sp vss sg13_lv_nmos w=40u l=1u ng=4 ; matches xop
xon vdum outn sn vss sg13_lv_nmos w=40u l=1u ng=4 ; matches xop
xrn vcmfb vocm sn vss sg13_lv_nmos w=40u l=1u ng=4 ; matches xop

* mirror into the controlled load halves
xdcs ydc vcmfb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 ; 12 load slices, copy of the bias vbp diode at 100 uA
xdcd vcmfb vcmfb ydc vdd sg13_lv_pmos w=360u l=0.3u ng=72 ; m=6 drain unit of the 12 slices

* match the output-side drains
* The output-side drains go to a copy of the vcmfb diode rather than to vdd. With equal drain
* voltages on both sides of each pair the CM error at tt falls from 21 mV to 1.5 mV.
xdos ydo vdum vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 ; matches xdcs
xdod vdum vdum ydo vdd sg13_lv_pmos w=360u l=0.3u ng=72 ; matches xdcd

* add wire loads
xwsp sp vss cparasitic c=5f ; tail node
xwsn sn vss cparasitic c=5f ; tail node
xwcm vcmfb vss cparasitic c=10f ; diode to the OTA gate line
xwdm vdum vss cparasitic c=5f ; dummy diode node
xwdc ydc vdd cparasitic c=3f ; diode midpoint
xwdo ydo vdd cparasitic c=3f ; diode midpoint

.ends cmfb
