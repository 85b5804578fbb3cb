Design notes
============

These notes record how the filter was sized and what went wrong on the way. Unless a note says
otherwise, a figure comes from the schematic (SPICE netlists with the kit's junction areas and
estimated wire loads) and names the run that made it: the characterization is ``make
characterize`` (tt, 27 C only), the circuit figures are ``signoff run signoff/bblpf.toml`` at tt,
ss_cold, ss_hot and ff_hot, the range figures are ``signoff run signoff/range.toml``, and the
crossings are ``make crossings``. Since the OTA core was drawn, every ``signoff run`` simulates
its extraction, and a figure from before then says that it comes from the schematic. Figures marked as scratch runs come from ``signoff run`` on
modified copies of the cells with configurations that were not committed.

Composite devices
-----------------

The characterization compares each T_m composite (source unit W_u x L_u, drain unit m W_u x L_u)
with the uniform device of equal W_eq = m W_u and L_eq = (1 + m) L_u, both at 0.65 mA, for L_u
from 0.13 to 0.5 um and m from 1 to 12. The NMOS sits at V_DS = 0.45 V with its source at 0.3 V,
the PMOS at V_SD = 0.4 V. The full table is in ``characterization/results.txt`` and the curves
are in ``doc/figures/characterization_*.png``.

In this kit the composite and its uniform equivalent are never DC-equivalent within 10% below
0.5 um. At equal gate voltage the composite carries 16% to 88% less current, because each short
unit has the halo implant's higher threshold, which breaks condition (iii) of the equivalence in
"Low Output Conductance Composite MOSFET's for High Frequency Analog Design" (DC characteristics).
The gds of the two also part by more than 10% at every length for m of 2 or more, but in the
composite's favour: the long uniform NMOS has a drain-modulated halo barrier of its own, so its
gm/gds stays between 18 and 47 however long it is made. A scratch run at L_u of 1 to 4 um (not in
the results file) showed the gap hardly closing.

.. list-table:: Candidates at 0.65 mA (``make characterize``, tt, 27 C)
   :header-rows: 1

   * - Device
     - gds, composite / uniform
     - gm/gds, composite / uniform
     - tau/tau_u, composite / eqn. (5)
     - tau/tau_u, uniform
     - Noise at 1 MHz
   * - NMOS, L_u = 0.3 um, m = 4
     - 122.5 / 264.0 uS
     - 62 / 30
     - 4.41 / 3.66
     - 21.6
     - 2.48 nV/rtHz
   * - NMOS, L_u = 0.3 um, m = 12
     - 70.8 / 201.2 uS
     - 107 / 40
     - 7.15 / 4.75
     - 143
     - 2.92 nV/rtHz
   * - PMOS, L_u = 0.3 um, m = 4
     - 43.3 / 60.5 uS
     - 155 / 117
     - 4.65 / 3.66
     - 22.6
     - 2.90 nV/rtHz

The simulated transit time of the composite follows eqn. (5) of the same paper (Transit time) in
shape but runs up to 70% above it at large m, since the drain unit is not an ideal long-channel device. The
uniform device's transit time grows close to (1 + m)^2, so the composite is 5 to 20 times faster
for the same L_eq.

Offset sigma over 30 fixed seeds is 1.0 mV for an NMOS composite pair at m = 4 or 8, against
0.14 to 0.28 mV for the uniform pair. The small source-side unit sets it, as expected.

**Choice.** The loads use L_u = 0.3 um. Load units of 0.2 um with m = 6 and 26 slices a half,
tried in a scratch run, lost about 1 dB of loaded gain and of swing gain at 1.14 V and 85 C
against 0.3 um units with 39 slices, for 9% more UGF, because their gds rose faster than the
headroom they freed. The load's
threshold does not matter for its headroom, which its current density sets. The first cut also used L_u = 0.3 um for the pair, which met every row at the four
corners but left the drain unit in triode at the 0.675 V output at 1.14 V and 85 C (see Range
below). The pair now uses L_u = 0.15 um. Its drain unit's threshold in the filter is about 0.1 V
higher (0.44 against 0.35 V at tt, 0.37 against 0.27 V at ff, 1.14 V and 85 C with low passives,
scratch runs), and the 2 nm length draw that this brings into the offset is paid for with a wider
source unit. The loads use m = 6 and the pair m = 12. Beyond m = 12 the pair's drain units and
dummies add output capacitance faster than they add gain.

OTA
---

The pair's source unit is 132 um (15 fingers of 8.8 um) and its drain unit 1584 um (180 fingers),
both at L_u = 0.15 um. The tail is 60 units of the vbn contract, 1.5 mA at tt. Each load half is 45
slices of 5 um with an m = 6 drain unit, at 8.3 uA a slice, two thirds of the first cut's density.
At tt the pair's source unit has a gm of 11.4 mS and the composite output conductances are about
135 uS for the pair and 35 uS for both load halves together, against 26 uS for 1/Rf. The pair
dominates the output conductance, which is why the stretch row (38 dB) is out of reach with this
pair.

Each drain unit has several hundred fF of Cgd, which sits directly across Cf. Two NMOS dummies of
half the drain unit's width cancel it in differential mode. Each has its gate on one output and
its drain and source on the opposite input, so its junction capacitance loads the virtual ground
and not the output. With the dummies the other way round, the loaded UGF was 4% lower (scratch
run). Their gates stay well below threshold over the swing.

``ota_loop`` prints its DC loop gain beside the loaded gain times the feedback factor, as a check
of both readings. They differ because the loop broken at the OTA outputs loads the OTA with
Rf + Rin, while the loaded gain (gm1 - 1/Rf)(r_out || Rf) sees Rf alone.

CMFB and bias
-------------

The CMFB compares each output with vocm in its own degenerated 25 um/1 um pair, on a 125 uA tail.
The vocm-side drains feed a 16-slice diode on vcmfb, a copy of the load slices, and a PMOS mirror
returns the output-side drains' current into the same node. A replica pair with both gates on vocm
sets the diode's standing current. The first CMFB, two undegenerated 40 um/1 um pairs with a
matching diode on the output side, let the output common mode leave its window under the tone,
and the subsection below gives the mend.

The bias is a beta-multiplier whose core is a replica of the input pair. The diode side is one
pair finger's worth of composite (8.8 um of source unit, m = 12, L_u = 0.15 um) and the degenerated
side sixteen such fingers on a 2.35 kOhm rppd, at 62.5 uA each, which puts 0.15 V across the
resistor at tt. The loop holds gm times R for that replica, so the pair, at nearly the same current
density, follows it. The diode side is four separate instances and the wide side eight, because
the kit draws each instance's length with a 2 nm sigma, which at 0.15 um moves the current by
about 4% for every undivided source unit. A PMOS mirror feeds the 100 uA vbn diode, whose 1 um
units remain the contract for the tail and the CMFB tails. A cascoded sink feeds the vbp diode. The
start-up device is a weak PMOS into the core diode, whose gate a 0.3 pF MIM holds at vss while the
supply ramps, until a one-slice mirror pulls it to vdd.

The tail current moves from 1.08 mA (ss_cold) to 1.97 mA (ff_hot) for 1.50 mA at tt, and the
gm of the pair's source unit from 10.1 to 12.5 mS for 11.4 mS at tt.

Common mode under signal
~~~~~~~~~~~~~~~~~~~~~~~~

``filter_tran`` prints ``cm_err_mv``, the largest distance of the output common mode
(v(voutp) + v(voutn))/2 from v(vocm) over its 6 to 8 us window, while the 0.5 Vppd, 2 MHz tone
runs, and ``cm_mean_mv``, the signed mean over the same window. The source common mode is the
deck parameter ``vin_cm``, so you reach the 0.8 V case with ``signoff sim signoff/bblpf.toml
filter_tran --corner ss_cold --at vin_cm=0.8``. The measurement is ``benches/lib/cm_error.ctl``,
and ``tests/test_cm_error.py`` holds it to outputs of known offset and ripple.

The first CMFB used two undegenerated 40 um/1 um pairs in moderate inversion on 100 uA tails. Its
loop gain of about 19 leaves a static error of up to 21 mV (slow, cold, 1.32 V, low passives,
0.8 V source common mode), because the OTA's tail sits at a lower drain voltage than the vbn
diode, and lower still when the source common mode drops and the virtual ground follows it. Under
the tone the pairs compressed at the swing's peaks and lost sense gain, which roughly doubled the
mean error and added a 4 MHz ripple. At the top of the swing the output-side device also left
saturation (66 mV of V_DS against 0.11 V of V_DSsat at ss_cold, 0.8 V). The result was 54.2 mV
at ss_cold with a 0.8 V source common mode.

The present CMFB works as follows:

- Each pair is 25 um/1 um on 125 uA with 0.47 kOhm of rppd in each source, so its overdrive is
  0.12 V at tt and its sources sit lower. At the top of the swing at ss_cold, 0.8 V, the
  output-side device keeps 0.12 V of V_DS.
- The output-side drains feed a plain 35 um/0.2 um PMOS mirror whose output returns their current
  into vcmfb. The sense gain is twice that of a pair whose output-side current is dumped, and the
  degeneration spends this on linear range. The mirror's V_SG lies within 25 mV of the vcmfb
  diode's, so both drains of a pair sit alike, and its pole lies above 1 GHz.
- A replica of one pair with both gates on vocm sinks the vcmfb diode's current, so that current
  tracks the pairs' tails over supply and corner. Its tail is 51 um wide, 2% over five units of
  the vbn contract, which centres the error between the fast, hot, low-supply point at 0.9 V and
  the slow, cold points at 0.8 V.
- The vcmfb diode is 16 load slices at about 130 uA, which the OTA's 90 controlled slices copy
  5.6 times. The larger diode current moves the vcmfb pole up, which pays for the mirror's phase.

The mend took seven attempts, each a scratch run of ``cm_loop`` at the four corners and of
``filter_tran`` at the corners and crossings below:

1. Pairs at 0.3 um: loop gain 22.4 and margin 73.2 degrees at ss_cold, but 61.0 mV at ss_cold,
   0.8 V, because the pair moved deeper into weak inversion and compressed sooner.
2. Twice the CMFB current, with pairs, tails and diodes twice as wide: the same loop gain (18.8 at
   ss_cold), 75.5 degrees, and 54.3 mV at ss_cold, 0.8 V. In this CMFB the loop gain is set by the
   controlled load current over the pair's overdrive, whatever the CMFB's own current.
3. 1 kOhm of rppd in each source of the first pairs: the ripple nearly vanished, but the loop gain
   fell to 8.6 and the static error doubled, giving 35.8 mV at ss_cold, 0.8 V (30.7 mV with the
   tone off).
4. The mirror above with 1 kOhm of degeneration and the diode current from a plain four-unit sink
   on vcmfb: at 0.7 V of V_DS the sink ran 16% over its contract, so the error was 18 to 22 mV
   with no tone at every corner.
5. The sink as a replica pair: 20.8 mV at most (slow, cold, 1.32 V, low passives, 0.8 V), but the
   phase margin fell 0.2 to 2.3 degrees below the first CMFB's at every corner.
6. Every CMFB current 1.5 times larger, a 40 um/0.2 um mirror and a 19-slice diode: the margin
   held (1.2 degrees above the first CMFB's at ss_hot, more elsewhere) and the error was 19.7 mV
   at most, for about 0.25 mA more supply current.
7. The present sizes, at 1.25 times the current: 16.5 mV at most, at least 1.4 degrees more
   margin than the first CMFB's at every corner, and 2.22 mA of supply current at tt.

On the way to the present sizes, the pair's width was stepped from 60 to 25 um, the degeneration
from 0.9 to 0.47 kOhm, the sink's tail from 50 to 52 um and the mirror's length between 0.15 and
0.2 um. A 0.15 um mirror raised the error at ss_cold, 0.8 V, from 15 to 20 mV, and each slice of
the vcmfb diode moves the error by 6 to 9 mV.

.. list-table:: Common-mode error and loop margin (schematic CMFB, bias and network, extracted OTA)
   :header-rows: 1

   * - Point
     - cm_err_mv, 0.9 V, before / after
     - cm_err_mv, 0.8 V, before / after
     - pm_deg, 0.9 V, before / after
     - pm_deg, 0.8 V, before / after
   * - tt
     - 7.1 / 5.1
     - 21.3 / 4.3
     - 75.2 / 77.7
     - 74.8 / 77.3
   * - ss_cold
     - 34.0 / 5.4
     - 54.2 / 13.4
     - 73.5 / 76.3
     - 72.9 / 75.7
   * - ss_hot
     - 10.5 / 2.8
     - 23.6 / 6.3
     - 77.6 / 79.0
     - 77.5 / 78.8
   * - ff_hot
     - 2.3 / 12.3
     - 7.6 / 5.0
     - 76.0 / 78.4
     - 75.8 / 78.2
   * - ss, -40 C, 1.32 V, low passives
     - 40.5 / 8.4
     - 58.6 / 16.5
     - 71.9 / 75.0
     - 71.4 / 74.4
   * - ff, 85 C, 1.14 V, high passives
     - 9.7 / 16.5
     - 1.6 / 9.1
     - 78.0 / 80.0
     - 77.7 / 79.8
   * - ss, -40 C, 1.14 V, low passives
     - 32.8 / 6.2
     - 51.4 / 14.6
     - 73.1 / 76.1
     - 72.6 / 75.6

At the four corners ``cm_err_mv`` comes from ``signoff sim signoff/bblpf.toml filter_tran
--corner CORNER``, with ``--at vin_cm=0.8`` for the 0.8 V column, and ``pm_deg`` at 0.9 V from
``signoff sim signoff/bblpf.toml cm_loop --corner CORNER``. The crossings were run with the same
benches from a scratch configuration modelled on the crossing configurations. The
``cm_loop`` bench fixes the source common mode at 0.9 V, so the 0.8 V margins come from a scratch
copy of it with the source common mode as a parameter. Every "before" figure is the first CMFB on
the same benches. These runs were made with the bank at code 27; the sign-off figures at the
default code 26 are in the README (13.4 mV at most at the corners).

The other rows hold at every corner (``signoff run signoff/bblpf.toml``). The supply current at tt
rose from 2.05 to 2.22 mA, the CMFB now drawing about 380 uA. The narrower pairs load the outputs
less, so the loaded UGF rose by about 1% and the CMFB term in the model fell from 0.21 to 0.13 dB
at 60 MHz. The loaded gain at ff_hot fell from 34.07 to 33.98 dB, because the output common mode
there now sits 10 mV below vocm. The offset sigma on the merged extraction (2.25 mV) and both
start-up rows are unchanged.
The model's HD3 at 2 MHz improved at the slow corners (ss_cold from -44.5 to -52.9 dBc, ss_hot from
-38.8 to -42.4 dBc), since the output common mode no longer drifts under the tone. ``signoff run
signoff/range.toml`` and ``signoff run signoff/ota.toml`` pass as well, with a least loaded gain of
33.35 dB (ff, 1.14 V, 85 C, low passives), against 33.37 dB in the run described under Range.
``make crossings`` holds every row at its twelve points, with a least common-mode margin of 75.0
degrees (ss, -40 C, 1.32 V, low passives).

``signoff run signoff/bblpf.toml`` failed its faults check on ``composite_narrow_drain`` at
ss_cold, with no figure from the model bench. Its operating-point deck does not include
``benches/lib/code.inc``, so the code pins float, the DC operating point fails at ss_cold and
ss_hot, and ngspice falls back to a transient operating point. On the clean design that lands
within 0.7 mV of the true one, but with the faulty OTA it ends 129 mV below vocm, outside the
bench's window. With the include added to that deck, all three faults were caught (scratch run on a
copy of the project).

Network
-------

Rin is 18 kOhm (four 4.5 kOhm rppd segments, 1 um wide) and Rf is 38 kOhm (eight 4.75 kOhm
segments). Rf/Rin = 2.11 makes up for the finite loop gain and gives 6.06 dB at tt. The MIM Cf of
10.3 um x 10.3 um (about 0.16 pF) was trimmed on ``filter_ac`` for a 20.31 MHz corner at tt. It
must be trimmed again whenever Rf, Rin or the OTA changes.

A network 1.5 times heavier (27 and 57 kOhm) adds 0.3 to 0.4 dB of loaded gain, but its smaller Cf
leaves a larger share of the feedback capacitance to the rppd bodies, the wires and the dummies'
residue, which do not follow the MIM corner. In a scratch run it spread the corner wider, and its
loop phase margin fell to 61 degrees at ss, -40 C with low passives, so the network stayed at 18 and
38 kOhm.

Range
-----

The specified range is wider than the four locked corners. At 1.14 V and 85 C the first cut lost
both gain rows at every process corner but ss with high passives (31.7 to 32.7 dB of loaded gain
and 25.5 to 28.2 dB across the swing), because both drain units left saturation at the swing's
ends. The tail current there rose to 1.94 mA, and the loads had about 0.23 V of V_SD at the
0.925 V output against the 0.27 V that their composite needs at that density. The mend took three
attempts, each checked in scratch runs at up to 25 points of the range:

1. The levers of an earlier scratch study, without its silicided bias resistor, which the
   specification's device list does not include: pair L_u 0.15 um and m 16, load density two
   thirds, load m 6, and a network 1.5 times heavier. Both gain rows held at tt, ss, ff and fs
   at 1.14 V and 85 C with low passives (least 33.8 and 29.4 dB), but the loaded UGF fell to
   222 MHz at ss_cold. The bias held gm times R for its own 1 um devices, and the pair's gm at
   ss_cold was 21% below tt.
2. The bias core as a replica of the pair, and the dummies flipped onto the inputs. ss_cold came
   to 250 MHz and ss_hot to 260 MHz. A core of wide long devices in weak inversion, tried first,
   hardly changed the spread of the tail current (ss_cold 0.62 of tt against 0.60). With the tail
   raised to 1.74 mA every row held, but the supply current at tt was 2.39 mA against 2.5 mA.
3. The pair back to m = 12 with a 132 um source unit, a 1.5 mA tail, and the network back to 18
   and 38 kOhm (see Network). Every row held at every point.

An independent reading of these changes then ran the third design with mismatch. Its core, one
diode finger against four wide fingers on 1.08 kOhm, had only 55 mV across the resistor at
ss_cold, so a 3.4 mV threshold sigma on the diode moved the tail current by 6%, and the tail's
sigma over mismatch was 9% there against 2.3% for the first cut. Two of 100 seeds took the loaded
UGF at ss_cold below 250 MHz. The core was changed to the present density ratio of 16 with split
instances (see CMFB and bias): over 30 seeds at ss_cold the tail's sigma fell to 3.4% and the
least UGF rose from 253 to 281 MHz (scratch run). ``signoff/range.toml`` now also holds the loaded
UGF in each of 30 mismatch samples at slow and cold.

``signoff/range.toml`` keeps the five process corners at 1.14 V and 85 C with low passives, the
worst passive side for both gain rows, as rows of their own at the specification's limits, and
the loaded gain in each of 30 mismatch samples at ff there. The least figures are 33.35 dB of
loaded gain, 30.96 dB across the swing and 33.11 dB in the worst mismatch sample (sample 8), all at
ff. The slow and cold mismatch row moved to ``signoff/extremes.toml`` with the two crossings of
passives and devices, so that no configuration holds more than five corners.

Crossings
---------

``make crossings`` runs ``characterization/crossings_cold.toml``, ``crossings_hot.toml`` and
``crossings_skewed.toml`` (four points each, rows and benches shared from
``characterization/crossings.rows.toml``), each block's shortest bench at the points where the
range's extremes cross, against the specification's limits. The table below is
the schematic run, made before the OTA was drawn, in which every figure but one corner frequency
held. A second run on the extracted OTA held every figure, and its least figures are given after
the table. Start-up figures are the worse of
the two ramps (the 20 us ramp gave 0 everywhere), and the common-mode start-up was 0 everywhere.

.. list-table:: Crossings (``make crossings``, schematic)
   :header-rows: 1

   * - Point
     - Gain (dB)
     - UGF (MHz)
     - Loop PM (deg)
     - Swing gain (dB)
     - CM PM (deg)
     - Bias start-up (us)
     - Corner (MHz)
   * - ss, -40 C, 1.14 V, low passives
     - 38.54
     - 352.9
     - 71.8
     - 35.79
     - 74.5
     - 0.013
     - 26.67
   * - ss, -40 C, 1.32 V, low passives
     - 39.52
     - 362.4
     - 71.4
     - 39.45
     - 73.2
     - 0.013
     - 27.04
   * - ss, -40 C, 1.32 V, high passives
     - 39.94
     - 308.2
     - 77.2
     - 39.91
     - 73.7
     - 0.016
     - 19.67
   * - ff, 85 C, 1.14 V, low passives
     - 33.37
     - 367.1
     - 85.5
     - 30.69
     - 79.1
     - 0.013
     - 20.84
   * - ff, 85 C, 1.14 V, high passives
     - 33.60
     - 315.0
     - 91.2
     - 31.33
     - 79.3
     - 0.016
     - 15.06
   * - ff, 85 C, 1.32 V, high passives
     - 34.18
     - 323.7
     - 91.0
     - 33.13
     - 77.9
     - 0.016
     - 15.21
   * - ss, 85 C, 1.14 V, low passives
     - 35.30
     - 351.1
     - 78.7
     - 30.89
     - 79.0
     - 0.013
     - 23.75
   * - ff, -40 C, 1.32 V, low passives
     - 37.65
     - 380.3
     - 76.9
     - 37.45
     - 73.9
     - 0.013
     - 24.62
   * - sf, -40 C, 1.14 V
     - 38.36
     - 329.9
     - 76.2
     - 36.34
     - 75.0
     - 0.014
     - 22.21
   * - sf, 85 C, 1.32 V
     - 35.69
     - 338.7
     - 83.2
     - 35.35
     - 77.2
     - 0.014
     - 19.71
   * - fs, -40 C, 1.14 V
     - 37.35
     - 335.0
     - 78.9
     - 36.25
     - 75.4
     - 0.015
     - 21.09
   * - fs, 85 C, 1.32 V
     - 34.53
     - 342.4
     - 86.5
     - 33.92
     - 77.3
     - 0.015
     - 18.39

The corner frequency is the one figure that misses. With slow devices, low passives, -40 C and
1.32 V it is 27.04 MHz against 27 MHz, and with fast devices, high passives, 85 C and 1.14 V it is
15.06 MHz against 15 MHz. Rf and Cf alone move it by -18% and +25% at these points, and the OTA
with its parasitics adds -9% and +7%, because the loop crosses over near 25 MHz, close to the
corner. The two ends are 1.80 apart, as wide as the row, so no single Cf centres both, and a shorter
pair unit (0.13 um) narrowed the ratio only to 1.79 (scratch run). The first cut was as close
(15.25 MHz at ff, 85 C, 1.32 V with high passives, scratch run). On the extracted OTA the same
points give 26.00 and 15.36 MHz, inside the row, so nothing is left open there, but the margin is
4% and 2%. The other least figures of that run are 33.37 dB of loaded gain and 30.69 dB across the
swing (ff, 85 C, 1.14 V), 287.8 MHz of UGF (ss, -40 C, 1.32 V, high passives), 62.8 degrees of loop
phase margin and 72.3 degrees of common-mode margin (ss, -40 C, 1.32 V, low passives).

The crossings were run again with the corner bank at its default code 26 and the mended CMFB, now
also with the common mode under the tone and the trim search at every point. Every figure held. The
untrimmed corner spans 15.51 MHz (ff, 85 C, 1.14 V, high passives) to 25.90 MHz (ss, -40 C, 1.32 V,
low passives). The least margins are 33.35 dB of loaded gain and 30.96 dB across the swing (ff,
85 C, 1.14 V), 289.1 MHz of UGF (ss, -40 C, 1.32 V, high passives), 61.9 degrees of loop phase
margin and 75.3 degrees of common-mode margin (ss, -40 C, 1.32 V, low passives), and 16.5 mV of
common-mode error under the tone at a 0.8 V source common mode at that point. At the trimmed codes
(8 to 52) the corner lies within 19.91 to 20.11 MHz, the phase margin is 67.0 degrees or more and
the largest step 1.33%. A scratch configuration with the same rows at tt, sf and fs with high
passives, 1.14 V and 85 C, the points at that supply and temperature that no configuration holds,
held every row too (least loaded gain 33.93 dB and untrimmed corner 15.92 MHz, both at fs).

Layout
------

``layout/ota.py`` draws the OTA core from the kit's PCells, one instance at a time, and ``make
layout`` writes ``build/gds/ota.gds``, 120.0 um x 107.9 um (12,952 um2), with 1,938 fingers, 48
of them dummies. ``signoff run signoff/ota.toml`` finds no DRC error and matches LVS, and
``scripts/rule_check.py`` measures LU.b (the farthest N+ point lies 9.84 um from a substrate tie)
and the wide-metal spacing (no violation) on every build.

.. image:: figures/ota_layout.png
   :width: 450

The rows are, from the bottom: the tail, the two rows of the input pair, the dummies, and eight
rows of loads in an N-well. Each pair row is one diffusion of drain blocks from alternating sides,
joined by source fingers on a shared tail column, and the upper row swaps the sides, so both
sides have the same centroid. Because a side's 15 source fingers are odd, the two rows hold 8 and
7 of them. The dummies sit in one row, xnp in two halves around xnn. Each load row interleaves all
four composites, reads the same from either end and mirrors the row above, and two rows end in
half blocks because a composite's 45 source fingers are odd. Metal2 tracks run along each row and
Metal3 spines, mirrored about the centre, join the rows. Substrate ties run in four strips and
well ties in three.

The finger pitch of a PCell is its length plus 0.38 um, so abutting PCells share a column at
0.53 um a finger for the pair, 0.68 um for the loads and 1.38 um for the tail.

The extraction holds 2,643 fF of wiring. The outputs carry about 615 fF each, most of it from the
PCells' own Metal1 columns between the output and midpoint columns, and the midpoints about 220 fF
each. Alternating the order of the Metal2 tracks from row to row cut the coupling between the two
outputs from 31 to 17 fF. On the extracted OTA the loop crosses over near 20 MHz against 25 MHz
on the schematic, partly because the extraction drops the model's estimated overlap capacitance
(pre_layout=0), and the loaded UGF falls by 7%, to 279.8 MHz at ss_hot. Cf was trimmed again on
the extracted OTA, to 9.95 um x 9.95 um, for 20.35 MHz at tt.

Magic extracts each finger as a device of its own, and ngspice took about 20 times longer on the
1,938 devices, too long for CI. ``scripts/merge_fingers.py`` joins the fingers that have the same
nets, width, length and junction areas into one device with m copies, which leaves 35 devices and
every capacitor as extracted. Copies of one finger are exactly that finger in the model, so the
merged netlist gives the same figures (316.5, 281.3, 279.8 and 353.1 MHz of UGF at the four corners
on both netlists, and the same corner frequency). Fingers of unequal junction areas must stay
apart: joining them as one device with summed areas and ng fingers moved the drain capacitance by
14%, and averaging the areas over m copies by 0.3%. ``layout/extract.toml`` gives Magic's
extraction alone, because a configuration that names its own netlist also extracts to that
netlist.

Model
-----

``model/bblpf.sv`` is the filter's differential half circuit in SystemVerilog: the network (Rin,
Rf and Cf at the corner's values, with its own capacitances to ground), the 2 pF per side of the
1 pF differential load, the CMFB's input admittance, and the OTA as the pi two-port of its
extracted netlist. The OTA's transconductance has one pole and is scaled by its secant gain
against the differential output, the OTA's feedback capacitance adds the charge that it gains
across the swing, and an input offset and a seeded white input noise are added at its input.
Cf, Cx and Co follow the bank's code. The node equations are integrated with the trapezoidal rule on a
fixed step in Icarus Verilog (5 ps at 60 MHz, 25 ps at 2 MHz).

The ``model`` bench of ``signoff/bblpf.toml`` runs at each corner on that corner's netlists. It
takes the filter's operating point, holds the OTA's pins at it and reads the half-circuit Y
parameters at 1 kHz (conductances) and 60 MHz (capacitances and the transconductance's phase),
reads the CMFB's input admittance and the network's Y matrix the same way (the network at codes 0,
26 and 63), takes the swing tables from ``ota_swing``'s DC sweep, and takes the offset and the
noise density from ``offset`` and ``ota_noise``. It then runs the model at 60 MHz, at 2 MHz and
at 20 MHz at codes 0 and 63, and compares each with the same netlists: the 60 MHz and 20 MHz
closed-loop gain with AC runs, and HD3 with the ``hd3_tran`` transient.

.. list-table:: Model against the extracted OTA (``signoff run signoff/bblpf.toml``, faults check's clean run, default code 26)
   :header-rows: 1

   * - Corner
     - Transistors at 60 MHz (dB)
     - Model at 60 MHz (dB)
     - Difference (dB)
     - Without the CMFB term (dB)
     - Model's loaded DC gain (dB)
     - 20 MHz at codes 0 and 63, worst difference (dB)
     - Model's HD3 at 2 MHz, 0.5 Vppd (dBc)
     - Transistors' HD3 (dBc)
   * - tt
     - -12.77
     - -12.75
     - 0.018
     - 0.139
     - 36.37
     - 0.074
     - -63.4
     - -63.5
   * - ss_cold
     - -14.39
     - -14.37
     - 0.021
     - 0.142
     - 39.10
     - 0.117
     - -61.2
     - -62.1
   * - ss_hot
     - -14.85
     - -14.83
     - 0.012
     - 0.135
     - 35.67
     - 0.054
     - -53.4
     - -53.9
   * - ff_hot
     - -11.20
     - -11.19
     - 0.014
     - 0.133
     - 34.00
     - 0.023
     - -57.2
     - -57.4

The CMFB's gates are worth 0.14 dB at 60 MHz, a quarter of the 0.5 dB budget (0.21 dB with the
first CMFB's wider pairs). The model's loaded DC gain lies within 0.02 dB of ``ota_loop``'s at
every corner, and the composite fault takes it to 21.0 to 25.1 dB.

The cascade's model (``model/biquad.sv``, run by ``cascade_model`` in ``signoff/cascade.toml``)
drives the second stage's model from the first stage's within each step. The second stage is the
Tow-Thomas's half circuit with the nodes x1, o1, x2 and o2, built branch by branch (Rin, Rq, the
crossed Rfb, R2 and both banks' capacitance at the code, each node's capacitance to ground), with
each OTA as the pi two-port of its schematic at its own integrator's pins: one instance for the
lossy integrator and the two parallel instances of the output integrator read as one. Each CMFB's
input admittance and the 1 pF load are added once. Every part is read at the cascade's operating
point and at the typical trim codes 21 and 29. The first stage sees the second stage's input row
as a load to ground in place of its own 1 pF load, and the model leaves out the current that x1's
swing sends back through Rin, about 5% of that load's current at 60 MHz and about 0.01 dB of gain
there. This model is linear, without a swing term. Its gain at 60 MHz lies within 0.089 dB of the
transistors' at the five points of ``signoff/cascade.toml`` (0.040 dB at ff_hot to 0.089 dB at
ss_cold) and within 0.082 dB at the crossings.

Distortion
~~~~~~~~~~

The model's distortion comes from two tables on a 25 mV grid of differential output from -0.4 to
+0.4 V, which the model bench reads at each corner. The first is the OTA's secant gain over its
value at 0, the output over the input at the OTA's own pins along ``ota_swing``'s DC sweep with
the offset removed. It scales the transconductance current, so the model's DC transfer is the
transistors', and its static HD3 agrees within 0.1 dB at every corner. The second is the charge
that the OTA's feedback capacitance gains across the swing, integrated from -Y12 at 60 MHz at each
grid point. The drain units' gate-drain capacitance grows as they near triode at the ends of the
swing (1.3 fF per side at 0.25 V at tt, 7.9 fF at ff_hot). Its current enters the virtual ground,
where the loop does not suppress it. The model interpolates both tables with a Catmull-Rom spline.

``hd3_tran`` measures the whole filter's HD3 from a 10 us transient with a 0.2 ns step, projected
over the last eight periods. A 20 us run gives the same figure within 0.01 dB at tt and ss_cold,
and a 0.1 ns step with reltol=1e-5 moves it by 0.001 dB at tt. At half amplitude HD3 falls by
12.6 dB at tt and 15.7 dB at ff_hot, where the curve rises sharply at the swing's end.

.. list-table:: HD3 at 2 MHz and 0.5 Vppd, model against transistors (``signoff sim signoff/bblpf.toml`` ``hd3_tran`` and ``model``, extracted OTA, default code 26)
   :header-rows: 1

   * - Attempt
     - Swing term
     - tt (dB)
     - ss_hot (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - 0
     - quadratic fit of the incremental gain, as first built
     - 8.0
     - 11.6
     - 9.1
     - 7.0
   * - 1
     - secant table
     - 2.00
     - 0.26
     - 0.97
     - 4.76
   * - 2
     - secant table and feedback-charge table
     - 0.11
     - 0.43
     - 0.90
     - 0.18

The figures are the absolute differences. Attempt 0 scaled the whole transconductance current by
the incremental gain, whose fall across the swing is about three times that of the secant gain,
and put the model's HD3 7 to 12 dB above the transistors'. Its differences at ss_hot, ss_cold and
ff_hot take the model's figures as recorded before the bank (-42.3, -53.0 and -50.4 dBc) against
the transistors' now. With the secant table alone the static HD3 agreed within 0.07 dB at every
corner, but the transistors' HD3 rose faster with frequency (-70.0, -67.5 and -63.5 dBc at 0.5, 1
and 2 MHz at tt). A current balance of the transistor waveforms showed a third harmonic flowing
into the virtual ground, and ideal bias, an ideal network or ideal keepers moved HD3 by 0.01 dB or
less. The charge table closes the gap, and the model now gives -70.3, -67.9 and -63.4 dBc at the
same frequencies at tt.

.. list-table:: HD3 at 2 MHz and 0.5 Vppd (``signoff run signoff/bblpf.toml``, extracted OTA, default code 26)
   :header-rows: 1

   * - Corner
     - Transistors (dBc)
     - Model (dBc)
   * - tt
     - -63.5
     - -63.4
   * - ss_cold
     - -62.1
     - -61.2
   * - ss_hot
     - -53.9
     - -53.4
   * - ff_hot
     - -57.4
     - -57.2

HD3 misses the stretch row at ss_hot only. There the OTA's loaded gain falls by about a third at
the ends of the 0.5 Vppd swing, and the loop's gain of 20 suppresses that only so far. ``make
linearity`` sweeps the model at tt over level and frequency and writes
``characterization/linearity.txt``: HD3 is -92 dBc at 0.1 Vppd, -63.4 dBc at 0.5 Vppd and
-59.8 dBc at 0.6 Vppd at 2 MHz, and at 0.5 Vppd it rises from -67.9 dBc at 1 MHz to -53.4 dBc at
10 MHz as the loop gain falls. HD2 stays below -104 dBc.

Corner bank
-----------

Each half's feedback capacitor is a bank of 1.5 um x 1.5 um MIM units (3.6 fF each at typical
capacitance): 14 fixed units and six binary-weighted branches of 1 to 32 units, so the MIM spans
51 fF (0.34 times the single 0.15 pF MIM that the bank replaced) at code 0 to 278 fF (1.85 times)
at code 63. Every branch is made of units with m, so the binary ratio holds with the units'
perimeter capacitance included. A PMOS switch of 1.5 um of width a unit (fingers of 3 um or less,
L = 0.13 um) joins each branch to the virtual ground. At ss, -40 C and 1.32 V, with the virtual
ground at 0.8 V, one um of switch has 7.5 kOhm (4.8 kOhm at tt, from a scratch deck of one switch
at 1 mV of V_DS), which keeps each branch's time constant at 18 ps or less. One inverter per bit and half drives the switch gates from the code
pins. A weak NMOS keeper (0.15 um x 5 um) on the same gate holds an open branch at vss.

The default code, which every bench sets unless it trims, is 26. Its 40 units (145 fF) give
20.4 MHz at tt, against 20.35 MHz for the single MIM they replace, so every locked row holds as
before (the table in the README). It also centres the untrimmed corner between the two
passives-against-transistors crossings, where the row of 15 to 27 MHz is tightest: code 26 gives
15.51 MHz with fast devices, high passives, 85 C and 1.14 V and 25.90 MHz with slow devices, low
passives, -40 C and 1.32 V, about 4% inside the row at each end. Code 28, which the trim picks at
tt (19.93 MHz), left only 15.08 MHz at the first of these points (``signoff sim`` of
``filter_ac`` on ``characterization/crossings_hot.toml`` and ``crossings_cold.toml`` with
``--at code=25,26,27,28``).

The corner does not follow the MIM in proportion. Near 0.15 pF d ln f / d ln C is 0.50 at tt, as
the plan's review expected, but towards code 0 it falls to about 0.3, because the pair's residual
Cgd, the rppd bodies and the wiring stay across Rf whatever the code, and the loop gain crosses
unity close to the corner. The range was sized from simulated corners at the two
passives-against-transistors crossings, in three attempts (``signoff sim`` on a scratch
configuration holding those points, OTA extracted, network schematic):

1. Units of 1.4 um (3.16 fF) and 26 fixed units (82 fF, 0.55 times). Fast devices with high
   passives at 85 C and 1.14 V reached 20.006 MHz at code 0, so that point had no margin. The
   slow, cold, low-passive point at 1.32 V reached 20 MHz near code 48.
2. Units of 1.5 um (3.6 fF) and 18 fixed units (65 fF, 0.43 times). The fast point gave 21.2 MHz
   at code 0 and the slow point 16.9 MHz at code 63, a margin of 6% at one end and 15% at the other.
3. 14 fixed units (51 fF, 0.34 times), kept. The fast point gives 22.2 MHz at code 0 and the slow
   point 17.7 MHz at code 63, and the trim picks codes 8 and 52 there.

The step from the trimmed code to its neighbours is 1.1% to 1.3% of the corner at every point,
well inside the 3% row, and the major carry 31 to 32 is no larger, since every branch is whole
units. The loop's
phase margin falls as the code falls, because a small Cf no longer cancels the pole of Rf || Rin
with the virtual ground's capacitance.

.. list-table:: Bank at the four corners (``signoff sim signoff/bblpf.toml ota_loop`` and ``filter_ac`` with ``--at code=0,63``, OTA extracted)
   :header-rows: 1

   * - Corner
     - Corner at code 0 (MHz)
     - Corner at code 63 (MHz)
     - Phase margin at code 0 (deg)
     - Phase margin at code 63 (deg)
   * - tt
     - 26.56
     - 12.94
     - 54.3
     - 88.9
   * - ss_cold
     - 25.27
     - 12.14
     - 47.0
     - 84.7
   * - ss_hot
     - 23.44
     - 10.71
     - 55.8
     - 91.0
   * - ff_hot
     - 27.55
     - 13.87
     - 61.5
     - 93.0

Code 0 leaves the phase margin below 60 degrees at three of the four corners, so the phase margin
is held at the code that the trim picks, where it is 66.7 degrees or more at every point.

``bank_trim`` is a command bench. At each corner it runs ``filter_ac`` at the codes of a binary
search for the code nearest 20 MHz (six or seven runs), then at that code's neighbours, and
``ota_loop`` at that code. It reads every run's code back from the pins and its temperature from
ngspice's log. At a 27 C corner it also holds the trimmed code at -40 and 85 C.

.. list-table:: Trim search (``signoff run`` of ``signoff/bblpf.toml``, ``signoff/range.toml`` and ``signoff/extremes.toml``, OTA extracted)
   :header-rows: 1

   * - Point
     - Code
     - Tuned corner (MHz)
     - Phase margin (deg)
     - Step (%)
   * - tt
     - 28
     - 19.93
     - 73.7
     - 1.22
   * - ss_cold
     - 25
     - 19.94
     - 66.7
     - 1.18
   * - ss_hot
     - 15
     - 20.03
     - 67.6
     - 1.20
   * - ff_hot
     - 30
     - 20.08
     - 79.5
     - 1.18
   * - fast devices, high passives, 85 C, 1.14 V
     - 8
     - 19.91
     - 70.7
     - 1.31
   * - slow devices, low passives, -40 C, 1.32 V
     - 52
     - 19.98
     - 75.2
     - 1.11
   * - tt, 1.14 V, 85 C, low passives
     - 33
     - 20.04
     - 78.1
     - 1.14
   * - ss, 1.14 V, 85 C, low passives
     - 39
     - 19.95
     - 76.8
     - 1.11
   * - ff, 1.14 V, 85 C, low passives
     - 29
     - 20.00
     - 79.4
     - 1.17
   * - sf, 1.14 V, 85 C, low passives
     - 36
     - 20.06
     - 77.5
     - 1.12
   * - fs, 1.14 V, 85 C, low passives
     - 31
     - 20.02
     - 78.7
     - 1.16

An independent reading of the bank ran every code at 15 further points of the range (scratch
configurations, OTA extracted). A code reaching 20 MHz exists at each, between codes 8 and 52,
the phase margin at that code is 66.0 degrees or more, every sweep falls strictly with the code,
and the largest step is 1.43%. Over six mismatch seeds at tt the major carry 31 to 32 steps by 0.91
to 1.54%. With the code pins driven from 100 ps edges through 1 kOhm during the 2 MHz, 0.5 Vppd
tone, a step from 31 to 32 at tt disturbs the output by 11 mV and settles within 2.5 mV in 24 ns,
and a step from 63 to 0 at ss_cold by 31 mV in 41 ns. With the source common mode at 0.8 V the
corner at a fixed code rises by 5 to 7%, so a stage that runs there must trim at its own common
mode.

A code trimmed at 27 C does not hold the corner over temperature. At tt, code 28 gives 21.24 MHz
at -40 C (+6.5%) and 18.43 MHz at 85 C (-7.5%). About 2% of that comes from the rppd's
170 ppm/K and the rest from the OTA's loop, which sets half of the corner. An application that
needs the corner within 3% over temperature must trim again (review item U1).

Control logic
-------------

``rtl/ctrl.sv`` holds the bank's code. A two-flop synchronizer releases reset, and its second flop
is both ``ready`` and the asynchronous reset of the code register. The register is therefore held
at code 26 until ready is high, and a load is taken only on an edge where ready is high. A load
that arrives earlier is refused, and the SoC sees ready low on the same edge. A pending register
that kept such a load would need a reset of its own released straight from rst_n, with the
recovery hazard that the synchronizer exists to avoid, so a refused load is the safer contract.
Ready rises on the second rising edge after rst_n's release, and a load strobed on the first edge
is refused (review item Y5).

Beside the code, ctrl holds the second stage's code and its enable. One load takes all three on
one edge, under the same ready rule, and all three registers share the reset through ready: code
26, the second stage's code 29 (its trim at tt, one RTL parameter that the testbench reads) and the
enable 0, so the filter leaves reset in the first-order mode. An enable register reset straight
from rst_n, planted as ``tests/faults/ctrl_enable_unsynced.patch``, fails four of the testbench's
checks.

The code register is six flops on one clock, so a load changes every bit on one edge. The kit's
library has no flop with an asynchronous set, so synthesis builds bits 1, 3 and 4, which reset
high, from reset flops with inverted data and an inverter at the output. Those bits arrive a few
tens of ps after the others. A branch switch's time constant is 18 ps or less, so such a skew
can show a neighbouring code to the bank for about one gate delay. The co-simulation below runs
the RTL, not the routed netlist, and does not show this skew.

The testbench around the model (``benches/ctrl/ctrl_tb.sv``, run by ``ctrl_sim``) resets the
block, strobes loads during reset and on the first edge after release, loads codes 0, 63, 40 and
12 with second-stage codes and enables that toggle between loads, loads the second stage's
settings alone, holds load high while code_in moves, and resets again in operation. After each
load it counts the instants at which any bit of the three registers moves, which must be exactly
one, and runs the model at 20 MHz to compare its
gain with the gain that the network's capacitance law gives at that code, within 0.1 dB and in
the same direction as the last code measured. The model's parameters and that law are the model
bench's at tt, kept in ``tests/cases/`` by ``make ctrl-cases``. It makes 102 checks. A register
whose low bits take the falling edge fails four of them (``tests/faults/ctrl_split_edge.patch``).
The reset test (``benches/ctrl/ctrl_reset_tb.sv``) leaves code_in and load unknown, asserts reset
before the first edge, and counts unknown output bits at once, after three edges and after the
release, and finds none.

The model's capacitances Cf, Cx and Co follow the code through a quadratic read from the
network's AC at codes 0, 26 and 63 at each corner. At tt Cf grows by 3.62 fF a code, Cx by
2.17 fF (the closed switches' own capacitance on the virtual ground) and Co falls by 1.31 fF (the
open branches' junctions on the output). The model's gain at 20 MHz lies within 0.12 dB of the
transistors' at codes 0 and 63 at every corner (``model_code_agreement``, worst at ss_cold).

``scripts/ctrl_flow.py`` runs the kit's stock OpenROAD flow at 100 MHz with a 5% derate on cells
and nets, repairing and reporting the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries.
The core is 80.64 um x 79.38 um, the least that the power grid's 75.6 um stripe pitch allows, and
holds 88 cells (1428 um2, 22%). After routing the worst setup slack is 5.97 ns (slow) and 6.58 ns
(fast), the worst hold slack 0.098 ns (slow) and 0.096 ns (fast), and detailed routing leaves no
violation (``signoff run signoff/ctrl.toml``). The inputs' delays count from the clock's root, so
the flow puts hold buffers on the code inputs.

``filter_ctrl`` runs the whole filter on transistors with ``ctrl`` in the loop. The RTL runs in
Icarus through ngspice's d_cosim, its inputs come through adc_bridges from 100 ps edges, and each
code output leaves through a dac_bridge into one of the kit's ``sg13g2_buf_1`` cells at transistor
level on the filter's supply, which drives the code pin and the IP's own inverters. The bench
asserts reset before the first clock edge, releases it at 1.5 us, and strobes a load of code 33 at
4 us, at a zero crossing of the 2 MHz, 0.5 Vppd output, where the phase step between the codes is
largest (a load at the peak settles in 14 ns at tt, at the zero crossing in 23 ns). Code 33 lowers
the corner by about 8% and stays inside 15 to 27 MHz at every corner (15.84 MHz at ss_hot), where
code 40 would not. It flips five of the six bits. The settling time is the last time after the
load's clock edge that the output lies more than 1% of the tone from a sine fitted over 5 to 7 us,
the band of the start-up figures and about four times the fit's largest residue. The bench reads
the code back from the pins and checks that ready rose, and prints the whole run after the load as
its settling time if either fails. The settling is 19 to 29 ns at the four corners.

The closing branches charge from vss to the virtual ground in common mode, so the output common
mode jumps at the load: 10.6 mV from vocm at tt and 20.9 mV at ss_cold within 0.5 us of the load,
steady offset included. An open branch's node follows the output down to about -0.12 V through its
weak keeper, and a branch that opens is pulled to vss within about 200 ns. Neither shows in the
differential output.

Second-order stage
------------------

The third-order mode adds a fully differential Tow-Thomas biquad after the first stage. The
first stage gives the real pole at 20 MHz, and the biquad gives f0 = 20 MHz, Q = 1 and unit gain,
so the cascade is a third-order Butterworth low-pass with its -3 dB point at 20 MHz. The lossy
integrator (OTA 1, damping resistor Rq across its capacitor) drives the output integrator (OTA 2),
whose outputs return to OTA 1's virtual grounds through Rfb with the halves crossed, which gives
the loop its inversion without a third amplifier. Ideally f0 = 1/(2 pi R C) and Q = Rq/R, with
R = Rfb = R2, and the gain is Rfb/Rin. The top cell ``bblpf3`` joins the first stage's four blocks
and the biquad (``cells/biquad.spice``), and brings out both stages' outputs, so that the first
stage's output (vout1p, vout1n) serves the first-order mode and the biquad's (voutp, voutn) the
third-order mode, with the 1 pF load on the latter.

**Topology and OTA size.** The first stage's OTA cannot serve the biquad. Its pair's 1.7 mm of
gate puts a few pF on each virtual ground, so its loop gain is near 1 at 20 MHz (review item Y1).
The choice was gated on a study on transistors with ideal R and C, the bias and CMFB of the first
stage, and a 1 pF load, at the four corners and the slow and fast crossings (``make
biquad-study``, which writes ``characterization/biquad_study.txt``). The crossover is that of the
output amplifier's loop, broken at its outputs by double injection, which is the feedback factor
times the loaded UGF. The supply current includes the bias and the CMFBs, and the noise is
referred to the stage's own differential input at 1 MHz with the resistors.

.. list-table::
   :header-rows: 1

   * - Stage (output amplifier's instances)
     - Q, six points
     - f0 of the -90 degree point
     - Crossover over f0
     - Supply at tt
     - Noise at tt
   * - Tow-Thomas on the first stage's OTA (one)
     - 1.61 to 2.40
     - 10.8 to 12.8 MHz
     - 0.6 to 0.8
     - 4.02 mA
     - 74.9 nV/rtHz
   * - Tow-Thomas, m = 4 pair, 800 uA (two)
     - 0.98 to 1.04
     - 16.5 to 17.1 MHz
     - 9.9 to 12.2
     - 3.36 mA
     - 41.6 nV/rtHz
   * - Tow-Thomas, m = 2 pair, 800 uA (two)
     - 0.93 to 0.98
     - 16.9 to 17.4 MHz
     - 13.2 to 16.4
     - 3.35 mA
     - 41.7 nV/rtHz
   * - Tow-Thomas, m = 2, quarter-width dummies, 1 pF (two)
     - 0.90 to 0.94
     - 16.4 to 16.8 MHz
     - 15.8 to 19.6
     - 3.35 mA
     - 38.3 nV/rtHz
   * - Multiple feedback, m = 2, C2 = 0.2 pF (two)
     - 0.95 to 1.04
     - 16.8 to 17.3 MHz
     - 5.7 to 7.0
     - 2.24 mA
     - 52.4 nV/rtHz
   * - Multiple feedback, m = 2, C2 = 0.4 pF (two)
     - 0.94 to 1.00
     - 17.6 to 17.9 MHz
     - 9.2 to 11.4
     - 2.23 mA
     - 37.6 nV/rtHz

The Tow-Thomas was chosen. Both of its capacitors sit between a virtual ground and an output,
so the first stage's bank (switches on the virtual-ground side, where the voltage barely moves)
serves each integrator unchanged, and Q = Rq/R is a resistor ratio that no code moves. The
single-OTA multiple-feedback stage saves about 1.1 mA (one OTA instance and one CMFB fewer) and
has the same Q spread, but its large capacitor (nine times the small one for Q = 1 with equal
resistors) hangs from a node that swings with the signal, so its bank's switches would see the
signal, and Q would rest on the ratio of two banks. The noise of the two is alike at equal
resistance.

The scaled OTA keeps the first stage's topology and units: the T_m pair of 8.8 um fingers at
L_u = 0.15 um and the first stage's current density, split PMOS composite loads of 5 um slices at
L_u = 0.3 um, half on vbp and half on the CMFB, the neutralizing dummies and the 1 um tail units.
What changes is the count and m. The pair has m = 2 and 8 source fingers, so its input capacitance
stays below the integrating capacitor and the feedback factor near 0.8. The loads have m = 2,
because m = 6 put about 1 pF of drain on each output. One instance serves the lossy integrator,
and two in parallel serve the output integrator, which drives the 1 pF load. The dummies are a
quarter of the drain unit, which keeps most of the Cgd cancellation for 10% more crossover than
half-width ones.

**Crossover short of 15 f0.** With ideal R and C the chosen sizes reach 15.8 to 19.6 f0 at every
point. As built, the output integrator's loop crosses at 236 to 299 MHz, 11.8 to 14.9 f0, at the
trimmed codes (``signoff run signoff/cascade.toml``). Three things take it: the loads need 30 slices a half instead of 24 at m = 2 to hold
the output common mode (below), the bank's switches hang on the virtual grounds, and the schematic
carries wire loads. The loads' drain units and the pair then set most of the output
capacitance, not the 1 pF load, so more current buys little: a third instance of the OTA in
parallel raised the crossover by 9% (269 to 293 MHz at tt, 249 to 273 MHz at ss_cold, both at the
default codes) for another 0.8 mA, and loads of m = 1 (39 slices) by 8% at tt and ss_cold, with
the loads no longer composites (scratch runs of ``cascade_loop`` on modified copies). Neither was
kept. Q is within 4% of 1 at every point anyway, because the lag of each integrator is matched by
the damping (Rq = 1.05 R) and varies little, since the bias holds gm times R.

**Common mode and gain.** At m = 2 a load slice carries about 78% of the current of an m = 6 slice
at the same gate voltage (W_eq/L_eq of 11.1 against 14.3), so with 24 slices the loads fell short
of the tail and the output common mode sat 45 mV below vocm at tt. 30 slices a half put it at
+5 mV at tt and within 21 mV at every point. With Rin = Rfb = 8 kOhm the cascade gave 5.47 dB at
2 MHz at tt: the OTAs' finite gain cost the biquad 0.36 dB, and the biquad's 8 kOhm input cost the
first stage 0.26 dB. Rin = 7.5 kOhm, the input switch's 75 Ohm included, gives 6.02 dB.

**Banks.** Each integrating capacitor is 70 fixed units and six binary branches of 1 to 32 units,
each unit 2.25 um x 2.25 um (7.9 fF), one code for all four banks. A PMOS switch of 2 um a unit
joins each branch to the virtual ground, which at ss, -40 C, 1.32 V and a virtual ground of 0.8 V
gives each branch a time constant of about 30 ps; 3.5 um a unit cost 8% of the crossover. One
inverter per bit and half drives the switches of both integrators. ``cells/biquad_net.py`` writes
the netlist, and a test holds the committed netlist to its output.

**Trim.** The biquad's 7.5 kOhm input loads the first stage, whose corner falls from 20.4 to
18.6 MHz at code 26 at tt. ``cascade_trim`` therefore trims the first stage inside the cascade, on
its own output's -3 dB point, and then the biquad's code for the cascade's -3 dB point. The trimmed
codes are:

.. list-table::
   :header-rows: 1

   * - Point
     - First stage's code
     - Biquad's code
   * - tt
     - 21
     - 29
   * - ss_cold
     - 21
     - 15
   * - ss_hot
     - 12
     - 10
   * - ff_hot
     - 21
     - 46
   * - slow devices, low passives, -40 C, 1.32 V
     - 43
     - 58
   * - fast devices, high passives, 85 C, 1.14 V (``make crossings``)
     - 4
     - 6
   * - fast devices, low passives, -40 C, 1.32 V (``make crossings``)
     - 35
     - 55

The biquad's codes span 6 to 58 over these and the crossings' other points, so each end keeps five
or six codes, about 7% of the capacitance (review item T4). ctrl resets the biquad's code to 29, its tt trim.

**Enable.** ``biquad_bias`` gives the stage bias lines of its own. A copy of vbp (12 slices of
the load contract) feeds the stage's own vbn diode, and a cascoded sink copies that into the
stage's own vbp diode, as in the bias, for 225 uA in all. While biquad_enable is low, switches in
the copies' drains stop both legs, holds pull the stage's vbn to vss and its vbp and both vcmfb
lines to vdd, so the tails, the loads and the CMFBs carry no current, and in the network a 64 um
PMOS switch at each virtual ground cuts the stage's input while an NMOS holds each output at vss.
The first version switched the first stage's own vbn and vbp through transmission gates and left
the input resistors on the first stage's outputs. Turning it on then pulled the first stage's vbn
from 0.385 to 0.301 V at ss_cold, and in the top with the stage off the first stage's corner sat
8% below its own (review items T1 and T2). With its own legs and the input cut, the first stage's
corner in the top with the stage off lies within 0.2% of the first stage alone, and its gain
within 0.0001 dB (``first_order``). The stage draws 3.30 mA at tt when on and 0.2 uA when off
(6.3 uA at ff_hot, the PMOS loads' leakage), and the whole filter 5.52 mA in the third-order mode
and 2.22 mA in the first-order mode.

``cascade_enable`` turns the stage on, and in a second run off, 3 us into a 2 MHz, 0.5 Vppd tone.
The cascade's output is within 1% of its fitted tone 33 to 50 ns after turn-on. The first stage's
output is within 1% of its own tone 12 to 18 ns after either edge, and its common mode within
12.3 mV of vocm from 0.5 us after the edge. Inside that half microsecond the first stage's common
mode peaks at 29.6 to 71.6 mV from vocm (ff_hot, at turn-off), from the input switches' gate
charge, which the first stage's common-mode loop removes. That peak is printed and not judged.

**Results.** Every row of ``signoff run signoff/cascade.toml`` holds at the four corners and at
slow devices, low passives, -40 C and 1.32 V, on the first stage's extracted OTA with the
biquad's schematics, and at the ten points of ``characterization/crossings_cascade.toml`` and
``crossings_cascade_hot.toml`` (``make crossings``). At the trimmed codes the cascade's corner
lies at 19.97 to 20.04 MHz, its peaking is at most 0.25 dB (ss_cold), its attenuation at 60 MHz
at least 31.6 dB (ff_hot) and its gain at 2 MHz 6.02 dB at tt. Q is 0.974 (ff_hot) to 1.029
(ss_cold), and 0.986 to 1.044 at the default codes. The integrator loops keep at least 97.8
degrees and the common-mode loops at least 69.5 degrees (both at the slow crossing). Under the
0.5 Vppd tone the biquad's output common mode stays within 19.9 mV of vocm, and the whole cascade
settles within 0.04 us of either supply ramp. The input-referred noise at 1 MHz with the
resistors is 35.6 nV/rtHz at tt, of which the first stage's resistors give most.

At the ten crossings (slow and cold at 1.14 V with low passives, fast and hot at 1.14 V with high
passives, fast and cold at 1.32 V with low passives, sf cold and fs hot, and five process points
at 1.14 V and 85 C with low or typical passives) Q is 0.968 to 1.017, the integrator loops keep at
least 98.4 degrees and the common-mode loops at least 68.1 degrees (fast, cold, low passives,
1.32 V), the corner lies at 19.97 to 20.05 MHz, the attenuation at 60 MHz is at least 31.6 dB,
the common mode under the tone stays within 15.2 mV, the first-order mode in the top lies within
0.20% of the first stage alone, and the model within 0.085 dB of the transistors. The output
integrator's loop crosses at 241 to 300 MHz there.

Design failures
---------------

**Corner stuck near 9 MHz.** A first OTA with a 672 um drain unit put the filter's corner at 9 to
12 MHz at tt even with Cf cut to 0.03 pF. The drain units' Cgd (0.1 to 0.5 pF) sits across Cf and
alone set the corner with Rf. The cross-coupled dummies described above cancel it. A pair small
enough to do without them (W_eq near 270 um) reached only 32.2 dB of loaded gain.

**Common-mode error of 21 mV.** With the CMFB's output-side drains on vdd, the two sides of each
pair saw different drain voltages and the output common mode sat 21 mV below vocm at tt. A diode
on the output side, matching the vcmfb diode, brought it to 1.5 mV.

**vbp sink 15% high.** The plain 4-unit sink that feeds the vbp diode ran 15% above the vbn diode
current at tt, because its drain sat at 0.66 V against the diode's 0.33 V and the 1 um device's
threshold moves with drain voltage. A cascode holds its drain near vbn.

**Passband gain 5.80 dB.** With Rf/Rin = 2.06 the loop gain of 19 left the passband gain 0.2 dB
short at tt. Rf was raised from 37 to 38 kOhm.

**Tail current outside its start-up window at ff_hot.** The tail runs at 2.03 mA at ff_hot,
outside a window of 50% around 1.3 mA, so the clean design failed ``startup`` there. The bias
follows 1/R and temperature as intended, so the window, not the circuit, was wrong. The benches
now take one window from 50% below the least to 50% above the greatest corner value at every
corner, 0.54 to 2.96 mA for the present design's 1.08 to 1.97 mA.

**Start-up slip that no longer fails.** With the first cut's core, the start-up device's gate tied
to vdd failed bias_startup at ss_cold on the 1 us ramp (2.97 us against 2 us), which is enough for
a planted fault, since a fault is caught when its row fails at any one corner. The replica core
starts from its own leakage much sooner: with the same slip it settles 0.23 us after the 1 us ramp
at ss_cold and within 0.01 us elsewhere (scratch run), so that slip fails no row. The planted fault
is now the start-up device's drain on the PMOS gate line pgate instead of the core diode
(``tests/faults/startup_wrong_node.patch``). It holds the mirrors off while the supply ramps, and
bias_startup fails at tt, ss_cold and ss_hot on both ramps (the run's full length, 6 and 25 us).
At ff_hot the core still starts by itself.

**Offset read 5% low.** The virtual-ground difference v(vxp) - v(vxn) alone returns Vos T/(1 + T),
so a 3 mV source in series with the OTA input came back as 2.83 mV at tt. The offset bench now adds
Vod/A, with A the loaded gain from a 1 kHz AC run at the same mismatch sample, and the same source
comes back as 3.01 mV. The sigma over 30 seeds rose from 1.07 to 1.13 mV.

**Gain lost at 1.14 V and 85 C.** At ff, 85 C and 1.14 V (resistors low) the first cut gave 31.7 dB
of loaded gain and 25.5 dB across the swing, against 33 and 28 dB, and every process corner but ss
with high passives failed there too. The mend is described under Range.

**Bias spread with mismatch.** The first replica core put 55 mV across its resistor at ss_cold,
so its threshold and length draws moved the tail current by 9% (sigma) and two of 100 mismatch
seeds took the loaded UGF at ss_cold to 233 and 241 MHz. A density ratio of 16 and separate
instances on both sides of the core cut the spread to 3.4%. This was found by an independent
reading of the change, not by the sign-off rows, which ran without mismatch except for the offset.

**Model bench read its own figures as failures.** Its first version treated every log line with
"error" in it as a failed simulation, and so stopped at ``cm_error_mv``, and then at a singular
matrix warning of the DC sweep's gmin stepping, which ngspice recovers from. It now looks for
ngspice's own error lines, a non-zero exit and the count of results it expects.

**Over-neutralized pair.** Dummies 0.6 times the drain unit's width, tried to move the corner,
took the loop's phase margin from about 80 to 40 to 55 degrees at every corner (scratch run). The
excess cancellation puts a positive-feedback capacitance across each half. The dummies stay at
exactly half the drain unit's width, and the corner is trimmed with Cf alone.

**Offset bench's gain read from a dead circuit.** With the first bank, 23 of 30 mismatch samples
of the offset bench read a loaded gain near -0.005 at tt, and the offset sigma came out above 1 V.
The bench's AC run took its operating point with the supply at 0 V, the ramp's value at time zero,
although the deck had set the source's DC value to the final supply. Why the same deck read the
right gain on the filter before the bank was not found. The bench now makes the ramp flat at the
final supply, takes the operating point, checks the tail current against its window, and only then
reads the gain.

**Model's HD3 7 to 12 dB pessimistic.** The model scaled its whole transconductance current by a
quadratic fitted to the OTA's incremental gain across the swing, which falls about three times as
far as the secant gain, so its HD3 at 2 MHz and 0.5 Vppd lay 7 to 12 dB above the transistors'.
The model now takes the secant gain and the feedback capacitance's charge from the DC sweep as
tables (see Distortion above).

**Model ran away under the composite fault.** With the input pair's narrow unit on the drain side,
the dummies over-neutralize the pair (a feedback capacitance of -0.70 pF), and the model's linear
loop has poles at 9 MHz in the right half plane. The first secant table held its end value beyond
its grid, so the model's output grew without bound, the model bench printed no figure, and the
planted fault no longer failed the model's loaded-gain row. Beyond the grid the secant now falls
in inverse proportion to the output, the oscillation stays within 0.8 V, and the row fails at
21.0 to 25.1 dB.

**Operating point lost with open branches floating.** The first bank left an open branch's node
between its MIM and its switch with no DC path but leakage. With the offset bench mended, the
operating point still failed (timestep too small) in 12 of 30 samples. An NMOS keeper on the
switch's gate now holds each open branch at vss, and all 30 samples give 2.25 mV of sigma on the
merged extraction, as before the bank. A keeper of minimum length (0.5 um x 0.13 um) grounded the
open MIM at the loop's crossover and took the loaded UGF at ss_hot from 278.5 to 274.4 MHz, so the
keeper is 0.15 um x 5 um.

**Offset figure given for the wrong view.** The README and the datasheet gave the offset row's
2.25 mV, which ``signoff run signoff/bblpf.toml`` reads on the merged extraction, as the row's
figure, while the specification names the schematic. They named no reference point, and the datasheet said
the merged fingers share one mismatch draw as a schematic instance does. They do not: the merge
writes each group of identical fingers (equal junction areas) as one instance, and the kit draws L
(2 nm) and W (4 nm) once an instance, not scaled by area, so the merged netlist averages draws that
a schematic instance takes once. An independent reading with a deck of its own found the schematic
above the extraction. The offset bench run once on the schematic (``signoff sim signoff/bblpf.toml
offset --corner tt --schematic --samples 30``, seeds 1 to 30) gives 2.42 mV at the OTA input and an
output sigma of 7.14 mV, 3.57 mV referred to the filter input through the gain of 2. The documents
now give the schematic's figure, the extraction's beside it, and the reference point. Why the
reading's schematic figure is larger than this run's was not run down.
