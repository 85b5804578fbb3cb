Design review
=============

The architecture was read by reviewers who had no part in it, given only the requirements and the
plan. Each row below is a fault that was shown with a worked case, and the plan was corrected
before any circuit was drawn. A second reading of the plan added the rows S1 and S2. The first
cut of the circuits then changed the plan (a larger input pair with neutralizing dummies, a second
diode in the CMFB, the bias and network as built, one operating-point window for every corner),
and an independent reading of those changes added the rows V1 to V4. A review of the first cut
over the whole specified range added W1 to W5, and an independent reading of the changes that mend
W1 (shorter pair units, the load density, the dummies moved onto the inputs and a bias core that
replicates the pair) added X1 and X2. That reading also ran 180 start-up runs over the range,
opened the core's loop at eight corners, and checked the dummies' headroom, the loop margins over
60 points and the offset over 200 seeds, and found no fault there. The reading of the plans for
the OTA's layout and the real-number model added W6 to W9. A reading of the plan for the corner
bank, the control logic, the drawn filter and the second-order stage found Y1 to Y5 and Z1 to Z4.
Y2, Y4 and Z2 to Z4 are entered below with the bank, and Y5 and Z1 with the control logic and
the model's distortion. Y1 and Y3 are entered with the second stage, at the end. The last
column names the bench, test or run that covers each row. An independent reading of the bank as
built ran every code at 15 points of the range that no configuration holds, code steps during a
tone, the open branches' operating point, the switches with the virtual ground at 0.8 V and the
trim over mismatch samples, and added U1. An independent reading of the second stage as first
built, with its study, cells and benches, ran the trim at 13 points of the range and codes 0 and
63 at three, and added T1 to T4, after which the stage was changed. The review of the trimmed
filter with its logic also found P1 to P10 (the corner's drift over temperature, the loop margin
at low codes, the model's distortion over frequency, CI time and the documents). Their parts are
not built yet, so they are entered when they are. A reading of the offset row's documents added O1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget loaded the OTA with Rin + Rf, but inside the loop the output sees Rf alone.
       With r_out = 10 kOhm and Rf = 20 kOhm the loaded gain is 32.0 dB. Short units are also
       limited by DIBL, so L_u = 0.13 um with m = 4 gives at most 27.8 dB.
     - high
     - Budget the loaded gain as (gm1 - 1/Rf)(r_out || Rf), keep Rf near 3 r_out, and take L_u and
       m from the characterization of the composites.
     - ``make characterize`` (gds at the operating point, tt only so far); ``ota_loop`` dc_gain_db at
       every corner of ``signoff/bblpf.toml`` and ``signoff/range.toml``
   * - R2
     - Cf sized as 1/(2 pi Rf 20 MHz) ignores the input pair's Cgd across Cf and the loop's droop,
       which put the corner at 17.3 to 18.1 MHz at tt and 14.4 to 15.1 MHz at ss_hot.
     - high
     - Size the MIM Cf from the simulated closed-loop corner (20 to 20.5 MHz at tt) and trim it
       again after every change of Rf, Rin or the OTA.
     - ``filter_ac`` at every corner; the passives-against-transistors points of ``make crossings``
       (run once, outside CI)
   * - R3
     - A load of 2.3 pF per side left out Cf and the PMOS loads' overlap and drain capacitance. The
       real 3.1 to 3.5 pF gives 240 to 275 MHz at ss_hot.
     - medium
     - Budget 3.3 pF per side and raise the tail to about 1.3 mA.
     - ``ota_loop`` ugf_mhz at ss_hot and ss_cold
   * - R4
     - The loop probes cannot sit inside bblpf, whose OTA outputs are port nets shared with rcnet
       and cmfb, and a single probe in one half mixes the differential and common-mode loops.
     - high
     - The loop benches join the four blocks exactly as bblpf does, with two probes in antiphase at
       the OTA outputs and one probe in the vcmfb wire.
     - ``ota_loop`` and ``cm_loop``; the probe's known-answer tests in ``tests/test_measurements.py``
   * - R5
     - Noise referred through the signal gain of 2 reads 1.5 times high, because the OTA's own noise
       reaches the output through the noise gain near 3. Offset read as Vod/2 has the same error.
     - medium
     - Divide the OTA devices' output noise by the simulated noise gain, and read offset as
       v(vxp) - v(vxn), corrected for the finite loaded gain (see V4).
     - ``ota_noise`` and ``offset``; ``tests/test_known_sources.py`` (a 2 kOhm resistor and a 3 mV
       source in series with the OTA input)
   * - R6
     - A one-pole OTA model built from loaded figures and placed again around the network counts
       the load twice (1.0 dB at 60 MHz), and leaving out the pair's Cgd costs 1.3 to 2.8 dB.
     - high
     - Use the loaded figures as a voltage-output block, or unloaded gm, r_out and C_out, and carry
       Cf plus Cgd and the OTA input capacitance from a block bench at the same corner.
     - the ``model`` bench at every corner, which takes unloaded two-port figures of the extracted OTA
       and adds the load once (model against transistors within 0.01 dB at 60 MHz)
   * - R7
     - A bias that never starts is flat after the ramp and reads as settled. At ss_cold the leakage
       regeneration takes about 3 ms, so a dead start-up branch would pass a 25 us run.
     - high
     - Hold final values to absolute windows (tail current from 50% below the least to 50% above
       the greatest corner value, now 0.54 to 2.96 mA; output common mode within 30 mV of vocm); a
       run that misses one reports its whole length.
     - ``startup`` at every corner and both ramps; the faults check of ``signoff/bblpf.toml`` with
       ``tests/faults/startup_wrong_node.patch``; ``tests/test_measurements.py``
   * - R8
     - On the 20 us ramp the bias settles before the supply does, so a settling time taken from the
       ramp's end is negative, or its measure finds no crossing.
     - high
     - Report max(0, t_last - tramp), with t_last the last time over the whole run outside the 1%
       band, and run to tramp + 5 us.
     - ``startup`` at tramp = 20 us; ``tests/test_measurements.py`` (a signal that settles before the
       ramp ends reads 0)
   * - R9
     - Short source-side units carry the composite's flicker noise with weight m/(1+m). With
       L_u = 0.13 um the OTA reaches 10.6 to 15.0 nV/rtHz at 1 MHz, mostly from the PMOS loads.
     - high
     - Budget flicker from the kit's PSP parameters and keep L_u near 0.3 um.
     - ``make characterize`` (noise at 1 MHz); ``ota_noise`` at every corner
   * - R10
     - The kit draws each instance's L with a 2 nm sigma and W with 4 nm, not scaled by area. At
       L_u = 0.15 um this adds 1.7 mV and takes sigma to about 3.5 mV.
     - medium
     - Budget all four mismatch terms. The pair's source units are 0.15 um long, for the drain
       unit's halo threshold (W1), and 132 um wide; on the schematic at tt they give an offset
       sigma of 2.42 mV at the OTA input over mismatch seeds 1 to 30, against 4 mV.
     - ``offset`` at tt with 30 fixed seeds (the schematic with ``signoff sim``, the merged
       extraction in ``signoff run signoff/bblpf.toml``); the pair offset in ``make characterize``
   * - R11
     - V_dsat grows with U_T, so at 1.14 V and 85 C the PMOS load needs 0.23 to 0.26 V against the
       0.215 V left at the 0.925 V output, and the gain at the swing's end falls to about 30 dB.
     - medium
     - Check headroom at 85 C and 1.14 V, with V_dsat of the load and tail at 0.19 V or less there.
     - ``ota_swing`` at ss_hot; ``signoff/range.toml`` at every process corner at 1.14 V and 85 C
   * - R12
     - With the whole load on vcmfb the common-mode loop crosses near 85 MHz with its second pole
       near 120 MHz (about 55 degrees), and a split load had no bias port.
     - medium
     - Split each load between vbp and vcmfb, and degenerate the CMFB pairs with rppd if the margin
       is still short.
     - ``cm_loop`` pm_deg at every corner
   * - R13
     - Drain units written as one device with ng = m have fingers as wide as W_u (35 to 400 um).
     - low
     - Fingers of 10 um or less: source unit ng = k, drain unit ng = k m.
     - the cell netlists; LVS of the drawn OTA core in ``signoff/ota.toml``
   * - S1
     - With only the probes at the OTA outputs driven, the network fixes Vid as a fraction of the
       output, so Vod/Vid reads (gm1 + 1/Rin) r_out, the unloaded gain. At gm1 = 7 mS and
       r_out = 7 kOhm it reads 33.9 dB where the loaded gain is 32.3 dB.
     - high
     - ``ota_loop`` takes dc_gain_db and ugf_mhz with the filter inputs driven differentially and
       the probes silent, as Vod/Vid with the whole network and load attached. The probes serve
       the phase margin alone, and the bench also prints the loop gain against A0 times the
       feedback factor.
     - ``ota_loop`` at every corner
   * - S2
     - When the operating point leaves the beta-multiplier in its zero-current state, the OTA makes
       almost no noise, and the noise row (a maximum alone) passes.
     - high
     - Every AC and noise bench checks the tail current (0.54 to 2.96 mA, from 50% below the least
       to 50% above the greatest corner value) and the output common mode (within 30 mV of vocm) at
       its operating point, and stops with an error, printing no figure, when either is outside.
     - ``benches/lib/bias_check.ctl`` in ``ota_loop``, ``ota_swing``, ``ota_noise`` and
       ``cm_loop``; ``tests/test_known_sources.py`` (an unbiased OTA prints no noise figure)
   * - V1
     - The neutralizing dummies (Cn, equal to the drain unit's Cgd of about 0.49 pF) act in the
       differential half circuit as a feedback capacitance of -Cn and a shunt of 2 Cn at each OTA
       input and output. A model that carries Cf plus Cgd as its feedback capacitance misses the
       60 MHz gain by 2 to 4 dB, and one with the right net feedback but without the shunt by
       2 to 3 dB, although its corner still lies within 8%.
     - high
     - Take the model's OTA capacitances from the OTA's differential two-port at each corner
       (feedback -Y12, input shunt Y11 + Y12, output shunt Y22 + Y12, transconductance Y21 - Y12).
       An earlier form of this row gave the output shunt as Y22 + Y21, which W8 corrects.
     - the ``model`` bench at every corner, whose two-port holds the dummies as drawn and
       extracted
   * - V2
     - At the fast, hot, 1.14 V crossing the loads keep only about 0.34 V of V_SD at 19.5 uA per
       slice, and the 0.2 dB of gain margin at ff_hot is gone. The simulation confirmed it: 31.7 dB
       loaded gain and 25.5 dB least gain across the swing, against 33 and 28 dB.
     - medium
     - Win at least 1 dB of gain margin at ff_hot before layout (the pair gives 85 of the 126 uS of
       output conductance), or narrow the bias spread that sets the 2.03 mA tail at ff_hot.
     - ``signoff/range.toml`` in CI (loaded gain and swing gain at every process corner at 1.14 V and
       85 C with low passives); ``make crossings``. Superseded by W1.
   * - V3
     - The beta-multiplier starts from its own leakage, so a start-up branch that cannot fire fails
       at few corners. The reading expected ss_cold to need milliseconds. The simulation of the
       fault copy fails only at ss_cold with the 1 us ramp (2.97 us against 2 us, 0.004 us with the
       branch working) and settles in time at the other corners and on the 20 us ramp.
     - low
     - A fault is caught when its row fails at any one corner (W3). The replica core of the present
       bias starts from leakage even sooner, so a start-up device wired to the PMOS gate line is
       planted instead, which fails at three corners.
     - the faults check of ``signoff/bblpf.toml`` with ``tests/faults/startup_wrong_node.patch``
   * - V4
     - In the closed loop v(vxp) - v(vxn) returns Vos T/(1 + T), so a source in series with the OTA
       input comes back about 5% low at tt.
     - low
     - Add Vod/A, with A the loaded gain from an AC run at the same mismatch sample.
     - ``offset``; ``tests/test_known_sources.py`` (3 mV comes back within 2%)
   * - W1
     - At 1.14 V and 85 C the first cut's loaded gain and swing gain failed at tt, sf, fs, ff (both
       passive extremes) and ss with low passives: 31.7 to 32.7 dB against 33 and 25.5 to 28.2 dB
       against 28. The locked ss_hot passed only because its high resistors lower the constant-gm
       current. Both drain units left saturation at the swing's ends.
     - high
     - Pair units of 0.15 um for a higher halo threshold, loads at two thirds of the current
       density with m = 6, a bias core that replicates the pair and a 1.5 mA tail. The least
       figures at 1.14 V and 85 C are now 33.35 and 30.22 dB.
     - ``signoff/range.toml`` in CI; ``make crossings`` (run once, outside CI)
   * - W2
     - Before layout the margins at the locked corners were 0.24 dB of loaded gain at ff_hot, 0.6 dB
       of swing gain at ss_hot and 7% of UGF at ss_cold, while extraction adds capacitance to
       arrays of several thousand um of gate width.
     - medium
     - Hold 0.5 dB over both gain limits and 275 MHz of UGF before drawing. The present figures are
       34.07 dB (ff_hot), 32.41 dB (ss_hot) and 300 MHz (ss_hot).
     - ``signoff run signoff/bblpf.toml`` at the four corners, now on the extracted OTA (34.07 dB,
       32.41 dB and 279.8 MHz there)
   * - W3
     - The start-up slip was set aside as uncatchable because it failed only at ss_cold on the 1 us
       ramp, although a fault is caught when its row fails at any one corner.
     - low
     - Plant a start-up slip. With the replica core the gate-to-vdd slip no longer fails any row
       (0.23 us at ss_cold), so the start-up device wired to the PMOS gate line is planted, which
       fails at tt, ss_cold and ss_hot.
     - the faults check of ``signoff/bblpf.toml`` with ``tests/faults/startup_wrong_node.patch``
   * - W4
     - Cutting the bias current at 85 C alone to mend W1 needs 27% at ff and 1.14 V, which takes
       ss_hot's UGF from 278 to about 230 MHz.
     - medium
     - Not used. The replica core narrows the spread of the tail current (1.08 to 1.97 mA for 1.50 mA
       at tt, against 0.82 to 2.03 mA for 1.30 mA) and the pair's gm follows it, while the load
       density and the shorter pair units give the headroom.
     - ``ota_loop`` at ss_hot and ss_cold (300 MHz at both)
   * - W5
     - ``at`` reaches only supply, temperature and deck parameters, so the process and passive
       points of W1 cannot become rows by ``at``, and a fix checked at ff with low passives could
       regress at ss with low passives unseen.
     - medium
     - Named corners in ``signoff/range.toml``, a configuration of the project's own at every process
       corner at 1.14 V and 85 C with low passives, whose limits are the specification's.
     - ``signoff run signoff/range.toml`` in CI
   * - X1
     - The first replica core had 55 mV across its 1.08 kOhm resistor at ss_cold, so one sigma of
       the diode's threshold (3.4 mV) moved the tail current by 6% and the kit's 2 nm length draw on
       each undivided source unit by 4%. The tail's sigma over 100 seeds was 9.4% at ss_cold
       against 2.3% for the first cut, and seeds 99 and 51 gave 233 and 241 MHz of loaded UGF.
     - medium
     - Density ratio 16, four diode and eight wide instances, 0.15 V across the resistor at tt.
       Over 30 seeds at ss_cold the tail's sigma is 3.4% (scratch run), and the least UGF is 288 MHz (``signoff run signoff/range.toml``).
     - ``range_ugf_mismatch`` in ``signoff/range.toml`` (every one of 30 samples at slow and cold)
   * - X2
     - The corner frequency reaches the edges of its 15 to 27 MHz row at the passives-against-
       transistors points: 15.02 MHz with fast devices, high passives, 85 C and 1.14 V, and
       26.98 MHz with slow devices, low passives, -40 C and 1.32 V. Over 40 mismatch seeds 23 fall
       below 15 MHz at the first point and 17 above 27 MHz at the second. The first cut was as
       close. The passives take 80% of the row's width, and the loop's crossover near 25 MHz
       makes the rest depend on the OTA.
     - medium
     - None in the circuit. No single Cf centres both ends on the schematic (27.04 and 15.06 MHz);
       on the extracted OTA both points hold, at 26.00 and 15.36 MHz, with 4% and 2% to spare. A
       trimmed Cf would widen that.
     - ``make crossings`` (both points, run once, outside CI, on the extracted OTA)
   * - W6
     - End dummies that share a diffusion with a signal net are extracted as extra devices (for
       example gate on xp, drain and source on vss). LVS drops only a device whose gate, drain and
       source are one net, and every end diffusion of a PCell is its source.
     - medium
     - Every end dummy is two fingers with gate, drain and source on vss or vdd. Where a row ends on
       a supply column it shares it, and otherwise it gets a diffusion of its own.
     - LVS of the drawn OTA in ``signoff/ota.toml`` (15 devices and 9 ports match)
   * - W7
     - Extraction sets pre_layout=0, which drops the model's estimate of the overlap capacitance on
       drain units and dummies alike, and unbalanced wiring between the inputs and the outputs
       moves the corner by about 0.46% per fF.
     - low
     - The dummies sit in one row between the pair and the loads, xnp in two halves around xnn, and
       the spines of each net pair are mirrored about the centre. At tt with the same Cf the corner
       is 21.27 MHz on the schematic and 20.35 MHz on the extracted OTA, and the gain at 60 MHz
       -9.98 and -12.56 dB, because the loop's crossover falls from 25 to 20 MHz. Cf was trimmed
       again on the extracted OTA.
     - ``filter_ac`` at tt, ``signoff sim signoff/bblpf.toml filter_ac --corner tt`` with and without
       ``--schematic``
   * - W8
     - The model plan took the OTA's output shunt as Y22 + Y21, which contains the transconductance:
       the model's loaded gain falls near 0 dB, about 15 dB off at 60 MHz, or gets a right-half-plane
       pole, and the model's own gain row then fails on the clean design, so the composite fault
       catches nothing.
     - high
     - Feedback -Y12, input shunt Y11 + Y12, output shunt Y22 + Y12 and transconductance Y21 - Y12 of
       the half circuit, conductances read at 1 kHz and capacitances at 60 MHz at each corner. The
       model then meets the transistors within 0.01 dB at 60 MHz, and its loaded DC gain is within
       0.02 dB of ``ota_loop``'s at every corner.
     - the ``model`` bench at every corner; ``tests/test_model_bench.py`` (a known pi two-port comes
       back element by element)
   * - W9
     - A two-port read at the OTA's pins holds none of the output's other loads. Leaving out the 1 pF
       load costs 3.0 dB at 60 MHz, adding it twice 2.7 dB, and leaving out the CMFB gates and the
       network's own capacitance (about 0.23 pF per side) 0.34 dB of the 0.5 dB budget.
     - medium
     - The model adds the load (2 pF per side), the CMFB's input admittance from a block bench and
       the network's own capacitances from an AC run of the network once, outside the two-port.
       Leaving out the CMFB term alone costs 0.20 to 0.21 dB at 60 MHz.
     - the ``model`` bench at every corner, which also prints gain_err_without_cmfb_db
   * - Y2
     - The corner's sensitivity to the MIM is about 0.52, not 0.75, because the loop gain crosses
       unity near 20 MHz: the slow, cold, low-passive point needs 1.55 times the 0.15 pF MIM and
       the fast, hot, high-passive point 0.61 times. The loop phase margin falls with the MIM
       (0.41 times gave 46 to 56 degrees at tt, ss_cold and the slow crossing), so a phase margin
       row at code 0 cannot hold.
     - high
     - The bank spans 0.34 to 1.85 times, sized on simulated corners at both crossings in three
       recorded attempts, since the sensitivity falls to about 0.3 towards code 0. The phase margin
       is held at the code that the trim picks (66.7 degrees or more at every point), and the
       datasheet gives it at codes 0 and 63.
     - ``bank_trim`` rows (tuned corner, phase margin, step) at the four corners of
       ``signoff/bblpf.toml``, the five of ``signoff/range.toml`` and the three of
       ``signoff/extremes.toml``, which include both crossings
   * - Y4
     - With the virtual ground at 0.8 V, as in a second stage, a PMOS switch has 41% more
       resistance than at 0.87 V and 11% more at 1.32 V, and the OTA's loop phase margin falls
       from 62.8 to 58.8 degrees at slow devices, low passives, -40 C, 1.32 V.
     - medium
     - The switches are sized at ss, -40 C, 1.32 V with the virtual ground at 0.8 V (7.5 kOhm um,
       so 18 ps or less for every branch). The second stage's loops at the crossings stay open
       with that stage.
     - ``bank_trim`` at slow devices, low passives, -40 C, 1.32 V in ``signoff/extremes.toml``
       (75.2 degrees at code 52); the second stage's integrator and common-mode loops at that point
       in ``signoff/cascade.toml`` (at least 97.4 and 71.8 degrees at the trimmed codes), and at
       the five crossings of ``characterization/crossings_cascade.toml`` (``make crossings``)
   * - Z2
     - Under the nominal 0.5 Vppd tone at ss_cold the output common mode peaks 33.9 mV from vocm
       (window 30 mV), and with the source common mode at 0.8 V it averages 34.2 mV and peaks at
       54.1 mV (17.4 mV with the tone off). The differential-difference pairs rectify the swing,
       and no bench checked the common mode while a tone ran.
     - medium
     - ``filter_tran`` prints the common mode's largest distance from vocm under the tone. The CMFB
       pairs are degenerated with rppd and narrower, a mirror folds the output-side current onto
       vcmfb, and a replica pair sets the diode current (seven recorded attempts). The largest
       error is 13.4 mV at the corners and 16.5 mV at the crossings, and the common-mode margin
       rose at every corner.
     - ``cm_error_under_tone`` at 0.9 and 0.8 V source common mode at every corner of
       ``signoff/bblpf.toml`` and every crossing of ``make crossings``; ``tests/test_cm_error.py``
   * - Z3
     - Over 30 mismatch samples at ff, 1.14 V, 85 C, low passives, the loaded gain spans 33.14 to
       33.55 dB, 2.8 sigma above its 33 dB limit, and no row held that point with mismatch.
     - low
     - A row of the loaded gain in every one of 30 mismatch samples at that point.
     - ``range_dc_gain_mismatch`` in ``signoff/range.toml`` (33.11 dB least, sample 8)
   * - Z4
     - In a configuration of kind models, a row simulated on a cell's extracted netlist is printed
       as met on the schematic, and values.csv names its netlist schematic, although the run used
       the extraction (ota_loop at tt: 316.5 MHz extracted, 340.8 MHz with ``--schematic``).
     - low
     - A pending row whose reason starts with 'tool:'. The README and the datasheet name each
       figure's netlist.
     - ``signoff/ota.toml``, which labels the same extracted netlist as layout
   * - Z1
     - The model's HD3 at 2 MHz and 0.5 Vppd was 7 to 25 dB worse than the transistors'
       (transistors -66.5 dBc at tt, -51.8 at ss_hot, -69.8 at ss_cold, -58.9 at ff_hot, before
       the bank; model -55.5, -39.1, -44.8 and -51.7). The model scaled its whole
       transconductance by the incremental gain from ``ota_swing``, whose fall across the swing is
       about three times that of the secant gain, and full linearity records rest on the model.
     - medium
     - The model takes the OTA's secant gain from the DC sweep itself as a table, and a second
       table of the charge that the OTA's feedback capacitance gains across the swing, which the
       secant alone missed by 4.8 dB at ff_hot. Two recorded attempts after the first build. The
       model lies within 0.9 dB of the transistors at every corner.
     - ``model_hd3_agreement`` (at most 3 dB) against ``hd3_tran`` at every corner of
       ``signoff/bblpf.toml``; ``tests/test_model.py`` feeds the model a known gain curve and
       checks its small-signal gain at two output levels
   * - Y5
     - With a two-flop reset synchronizer, a load strobed on the first clock edge after rst_n rises
       was lost in a sketch run (the code stayed 16 after a load of 5), and nothing told the SoC.
     - medium
     - The synchronizer's second flop is the ready output and holds the code register in reset,
       so a load is taken only on an edge where ready is high, and one that comes earlier is
       refused while ready is low, which the SoC can see. Ready rises on the second edge after the
       release.
     - ``ctrl_sim`` in ``signoff/ctrl.toml``, which strobes a load during reset and on the first
       edge after each of two releases and checks ready and the code after each
   * - U1
     - A code trimmed at 27 C and kept leaves the 3% band at both ends of the temperature range:
       code 28 at tt gives +6.3% at -40 C and -7.3% at 85 C, code 20 at ss, high passives, 1.14 V
       gives +4.7% and -6.1%, and code 38 at ff, low passives, 1.32 V gives +7.5% and -8.1%. The
       rppd's temperature coefficient accounts for about 2%, the OTA's loop for the rest. The
       tuned-corner row passes because the trim runs again at each corner's own temperature.
     - medium
     - No limit names a band at a fixed code. The datasheet states that the 3% holds for a code
       trimmed at the operating temperature and gives the drift. The automatic calibration that
       the plan gives the control logic must run again when the temperature moves.
     - ``bank_trim`` prints drift_cold_pct and drift_hot_pct at tt
   * - Y1
     - The first stage's OTA cannot serve the second stage: its feedback factor at 20 MHz is about
       0.06, so a Tow-Thomas of two such OTAs gave Q of 1.8 to 3.8 and f0 near 11 MHz over the four
       corners.
     - high
     - The second stage uses the same OTA topology and units scaled (m = 2 pair of 8 fingers,
       800 uA, m = 2 loads), one instance for the lossy integrator and two for the output one. A
       study on transistors at six points chose the Tow-Thomas over a multiple-feedback stage. As
       built, the output integrator's loop crosses at 11.8 to 14.8 f0, short of the plan's 15 f0,
       and Q is 0.969 to 1.020 at the trimmed codes.
     - ``make biquad-study`` (``characterization/biquad_study.txt``, where the first stage's OTA
       gives Q of 1.61 to 2.40); ``cascade_biquad_q`` and ``cascade_biquad_q_default`` at the five
       points of ``signoff/cascade.toml`` and of ``make crossings``
   * - Y3
     - The first stage and a second stage together draw far more than the first stage's 2.5 mA
       supply row.
     - high
     - The supply row stays on the first-order filter in ``signoff/bblpf.toml``. The second stage
       has an enable, and off it draws 0.2 uA at tt. The whole filter draws 5.30 mA in the
       third-order mode and 2.22 mA in the first-order mode at tt.
     - ``supply_current`` in ``signoff/bblpf.toml``; ``cascade_supply_current``,
       ``cascade_first_order_current`` and ``cascade_disabled_current`` in ``signoff/cascade.toml``
   * - T1
     - In the top with the second stage off, the first stage's corner at code 26 and tt was
       18.74 MHz against 20.42 MHz alone, 8% low, because the stage's input resistors still loaded
       it into the off stage's capacitors. The first-order rows and the trim are judged on the first
       stage alone, so a code trimmed there missed the 3% band in the product.
     - high
     - A PMOS switch of 64 um at each of the stage's virtual grounds cuts its input when off, and
       an NMOS holds each output at vss. In the top with the stage off the first stage's corner
       now lies within 0.2% of its own, and its gain within 0.0001 dB.
     - ``first_order_corner_shift`` and ``first_order_gain_shift`` in ``signoff/cascade.toml``
       (``first_order``, the top and the first stage alone in one deck), at every point and at the
       crossings
   * - T2
     - The stage's bias lines were the first stage's own, switched through transmission gates.
       Turning the stage on shared about 9 pF of tail gates with vbn: at ss_cold vbn fell from
       0.385 to 0.301 V, the first stage's differential output fell from 0.25 to 0.038 V peak for
       about 20 ns, its output common mode swung from 0.670 to 0.928 V, and the stage's own output
       common mode took 530 ns to settle.
     - medium
     - The stage has bias legs of its own (a vbn diode fed by a copy of vbp, a cascoded sink into
       its own vbp diode, 225 uA), whose switches sit in the copies' drains, so the first stage's
       bias lines see no switched charge. The first stage's output now settles within 1% of its
       tone 18 ns or less after either edge, and the cascade's output within 50 ns of turn-on.
     - ``cascade_enable`` (rows ``cascade_wake``, ``cascade_toggle_first_stage`` and
       ``cascade_toggle_common_mode``) at every point of ``signoff/cascade.toml`` and at the
       crossings
   * - T3
     - At fast devices, 1.14 V, 85 C and typical passives, with 0.46 Vppd at the output, the output
       CMFB's input device had 0.189 V of V_DS against 0.210 V of V_DSsat, and the output load's
       drain unit 13 mV of margin. The common mode under the tone was judged only at the five
       points of the configuration.
     - low
     - The common mode under the tone and every other row of the cascade run at five points at
       1.14 V and 85 C, typical passives among them.
     - ``characterization/crossings_cascade_hot.toml`` (``make crossings``)
   * - T4
     - At fast devices, high passives, 85 C the cascade trims the first stage to code 4 and the
       second to 5 at 1.14 V (5 and 6 at 1.32 V), and the second stage's f0 at code 0 there is only
       10% above 20 MHz.
     - low
     - Kept as it is: the ends keep about 7% of capacitance at both extremes of the range, and the
       trim lands inside 3% at every crossing. The point is a row of the crossings.
     - ``cascade_trim`` at fast devices, high passives, 85 C, 1.14 V in
       ``characterization/crossings_cascade.toml``
   * - O1
     - The offset rows gave the merged extraction's 2.25 mV as the schematic's figure, called their
       draws alike, and named no reference point.
     - low
     - The schematic's 2.42 mV at the OTA input, the extraction's beside it.
     - ``offset`` with ``--schematic``
