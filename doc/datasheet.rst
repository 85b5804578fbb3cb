Baseband low-pass filter
========================

The filter is a fully differential active-RC low-pass filter with a gain of -2 (6.02 dB) and a
20 MHz corner, for the receive chain of a low-power radio in IHP SG13G2. It runs as a first-order
stage or, with its second-order stage on, as a third-order Butterworth filter. One
single-stage OTA does the work without a cascode. Its input pair and its PMOS loads are
trapezoidal T_m composite transistors, a narrow source-side unit in series with a wide drain-side
unit, which give the output conductance of a long device while leaving the swing of a short one.
A beta-multiplier whose core replicates the input pair biases the OTA, so that the pair's gm follows
the network's resistors, and a differential-difference pair holds the output common mode at vocm.

Unless a figure says otherwise, it comes from ``signoff run signoff/bblpf.toml`` with the OTA core
extracted from its layout (capacitance only) and the bias, CMFB and network from their schematics.
The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, high passives), ss_hot (1.14 V, 85 C,
high passives) and ff_hot (1.32 V, 85 C, low passives).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.14 to 1.32 V
   * - vss
     - supply
     - ground and substrate
   * - vinp, vinn
     - input
     - differential input, 0.9 V common mode, 18 kOhm per side
   * - voutp, voutn
     - output
     - differential output, gain -2, 0.5 Vppd, 1 pF between the outputs
   * - vocm
     - input
     - output common-mode reference, 0.8 V, drives gates only
   * - code5 to code0
     - input
     - corner bank code, code5 the most significant bit, CMOS levels, two inverter gates a pin

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 0.9 V
   * - Output common mode (vocm)
     - 0.8 V
   * - Output swing
     - 0.5 Vppd (0.675 to 0.925 V on each output)
   * - Load
     - 1 pF between the outputs
   * - Supply current
     - 2.22 mA at 1.2 V, 27 C, tt

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst value
     - Corner
     - Source
   * - Passband gain at 2 MHz, 0.5 Vppd out
     - 5.0 to 6.8 dB (5.52 to 6.52 dB at tt)
     - 5.95 to 6.21 dB (6.09 dB at tt)
     - ff_hot, ss_cold
     - extracted OTA, ``filter_tran``
   * - -3 dB corner, default code 26
     - 15 to 27 MHz (18 to 22 MHz at tt)
     - 17.44 to 21.04 MHz (20.42 MHz at tt)
     - ss_hot, ff_hot
     - extracted OTA, ``filter_ac``
   * - -3 dB corner at the trimmed code
     - 19.4 to 20.6 MHz (project's own)
     - 19.91 to 20.08 MHz
     - see Corner bank
     - extracted OTA, ``bank_trim``
   * - Output common mode under the tone, 0.9 and 0.8 V source common mode
     - at most 30 mV (project's own)
     - 13.4 mV
     - ss_cold, 0.8 V
     - extracted OTA, ``filter_tran``
   * - OTA loaded DC gain
     - at least 33 dB
     - 33.98 dB
     - ff_hot
     - extracted OTA, ``ota_loop``
   * - OTA loaded DC gain at 1.14 V, 85 C, every process
     - at least 33 dB
     - 33.35 dB (33.11 dB in the worst of 30 mismatch samples)
     - ff, low passives
     - extracted OTA, ``signoff/range.toml``
   * - OTA loaded unity-gain frequency
     - at least 250 MHz
     - 281.3 MHz
     - ss_hot
     - extracted OTA, ``ota_loop``
   * - Loop phase margin, default code
     - at least 60 deg
     - 67.3 deg
     - ss_cold
     - extracted OTA, ``ota_loop``
   * - Least OTA gain across 0.5 Vppd
     - at least 28 dB
     - 33.04 dB (30.96 dB at 1.14 V, 85 C, ff)
     - ff_hot
     - extracted OTA, ``ota_swing``
   * - OTA input noise at 1 MHz, resistors excluded
     - at most 12 nV/rtHz
     - 5.03 nV/rtHz
     - ss_hot
     - extracted OTA, ``ota_noise``
   * - Input offset sigma at the OTA input, 30 seeds at tt
     - at most 4 mV
     - 2.42 mV (2.25 mV on the merged extraction)
     - tt
     - schematic, ``offset`` with ``--schematic --samples 30``; merged extraction, ``offset``
   * - Common-mode loop phase margin
     - at least 60 deg
     - 76.7 deg
     - ss_cold
     - extracted OTA, ``cm_loop``
   * - Bias and common-mode settling after 1 us and 20 us ramps
     - at most 2 us
     - 0.017 us
     - ss_hot, 1 us ramp
     - extracted OTA, ``startup``
   * - Supply current at 1.2 V, 27 C
     - at most 2.5 mA
     - 2.22 mA
     - tt
     - extracted OTA, ``supply``
   * - Closed-loop HD3 at 2 MHz, 0.5 Vppd (stretch)
     - at most -55 dBc
     - -53.4 dBc, missed (-63.4 dBc at tt)
     - ss_hot
     - model, ``model``
   * - Model's HD3 against the transistors' (project's own)
     - at most 3 dB
     - 0.90 dB
     - ss_cold
     - model and extracted OTA, ``model`` and ``hd3_tran``
   * - Model against transistors at 60 MHz
     - at most 0.5 dB
     - 0.021 dB
     - ss_cold
     - model and extracted OTA, ``model``

The stretch row of 38 dB of loaded gain is missed (33.98 dB at ff_hot). The stretch row of HD3 is
missed at ss_hot only, where the transistors' own transient gives -53.9 dBc.

The input offset is referred to the OTA input: v(vxp) - v(vxn) plus the differential output over
the loaded gain, with the first-order filter at code 26, the inputs at 0.9 V through 100 Ohm a
side, vocm at 0.8 V and 1 pF between the outputs. Its figure is the specification's view, the
schematic, from ``signoff sim signoff/bblpf.toml offset --corner tt --schematic --samples 30``
(mismatch seeds 1 to 30). Referred to the filter input, the same run's output offset (sigma
7.14 mV) over the passband gain of 2 gives 3.57 mV. The merged extraction, which ``signoff run
signoff/bblpf.toml`` simulates, reads lower (2.25 mV), because each of its groups of identical
fingers takes its own length and width draw, where a schematic instance takes one draw of each
for all of its fingers.

Corner bank
-----------

The code on code5 to code0 sets the -3 dB corner. Each half's feedback capacitor is 14 fixed MIM
units and six branches of 1, 2, 4, 8, 16 and 32 units (3.6 fF a unit at typical capacitance),
each branch joined to the virtual ground by a PMOS switch when its bit is high. A higher code adds
capacitance and lowers the corner, by 1.1% to 1.4% a code near 20 MHz. Code 26, which every bench
sets unless it trims, gives 20.4 MHz at tt and keeps the untrimmed corner inside 15 to 27 MHz at
every crossing of the range (15.51 to 25.90 MHz, ``make crossings``).

To trim a part, you set the code whose corner lies nearest 20 MHz at its operating point. The
``bank_trim`` bench finds it by a binary search of ``filter_ac`` runs and prints the code, the
corner there, the loop's phase margin there and the step to the neighbouring codes.

.. list-table:: Trimmed corner (``bank_trim`` in ``signoff run`` of ``signoff/bblpf.toml``, ``signoff/range.toml`` and ``signoff/extremes.toml``, extracted OTA)
   :header-rows: 1

   * - Figure
     - Limit
     - Worst value
     - Point
   * - Corner at the trimmed code
     - 19.4 to 20.6 MHz
     - 19.91 to 20.08 MHz
     - ff, high passives, 85 C, 1.14 V; ff_hot
   * - Loop phase margin at the trimmed code
     - at least 60 deg
     - 66.7 deg
     - ss_cold
   * - Largest step to a neighbouring code
     - at most 3%
     - 1.31%
     - ff, high passives, 85 C, 1.14 V

The trimmed code ranges from 8 (fast devices, high passives, 85 C, 1.14 V) to 52 (slow devices,
low passives, -40 C, 1.32 V), which leaves 8 codes at the bottom of the range and 11 at the top.
The phase margin falls with the code, so it is stated at the trimmed code. At the ends of the
range:

.. list-table:: Codes 0 and 63 (``signoff sim signoff/bblpf.toml filter_ac`` and ``ota_loop`` with ``--at code=0,63``, extracted OTA)
   :header-rows: 1

   * - Corner
     - Corner frequency, code 0 / 63
     - Phase margin, code 0 / 63
   * - tt
     - 26.56 / 12.94 MHz
     - 54.3 / 88.9 deg
   * - ss_cold
     - 25.27 / 12.14 MHz
     - 47.0 / 84.7 deg
   * - ss_hot
     - 23.44 / 10.71 MHz
     - 55.8 / 91.0 deg
   * - ff_hot
     - 27.55 / 13.87 MHz
     - 61.5 / 93.0 deg

.. figure:: figures/datasheet_bank.png
   :width: 600

   Corner and loop phase margin against the code at the four corners, every seventh code
   (``make plots``, extracted OTA).

A code holds the corner within 3% only at the temperature where it was trimmed. Code 28, trimmed
at tt and 27 C, gives 21.24 MHz at -40 C (+6.5%) and 18.43 MHz at 85 C (-7.5%) (``bank_trim`` at
tt). Trim again when the temperature moves by more than about 20 C.

Third-order mode
----------------

A second-order stage on a scaled copy of the OTA follows the first stage in the top cell
``bblpf3``. It is a fully differential Tow-Thomas biquad with f0 = 20 MHz, Q = 1 and unit gain,
so the two stages together are a third-order Butterworth low-pass with its -3 dB point at 20 MHz
and a passband gain of -2. You select the mode with biquad_enable. High, the second stage runs and
you take the output from voutp and voutn. Low, its bias legs stop, its input is cut, its outputs
are held at vss, it draws only leakage, and you take the first-order output from vout1p and
vout1n, where the first stage then behaves as it does alone (its corner within 0.2%). The second
stage has a bank of its own on biquad_code5 to biquad_code0, one code for both integrators. Trim
the first stage first, on its own output inside the cascade, and then the second stage's code for
the cascade's -3 dB point. The first stage's trimmed code in the cascade is lower than alone,
because the second stage's 7.5 kOhm input loads it (18.6 against 20.4 MHz at code 26 at tt).

.. list-table:: Pins of ``bblpf3`` beyond those of the first-order filter
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vout1p, vout1n
     - output
     - first stage's output, the output of the first-order mode, where the 1 pF load goes then
   * - voutp, voutn
     - output
     - second stage's output, the output of the third-order mode, 1 pF load
   * - biquad_code5 to biquad_code0
     - input
     - second stage's bank code; a high bit adds 2^bit units of 7.9 fF to each integrating
       capacitor, so a higher code lowers f0
   * - biquad_enable
     - input
     - high turns the second stage on

Unless stated otherwise, the figures below come from ``signoff run signoff/cascade.toml`` at the
trimmed codes, on the first stage's extracted OTA with the second stage's schematics. The points
are tt, ss_cold, ss_hot, ff_hot and slow devices with low passives at -40 C and 1.32 V (the slow
crossing).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (project's own)
     - Worst value
     - Corner
   * - -3 dB corner at the trimmed codes
     - 19.4 to 20.6 MHz
     - 19.97 to 20.04 MHz
     - ss_cold
   * - Passband gain at 2 MHz
     - 5.52 to 6.52 dB at tt
     - 6.02 dB
     - tt
   * - Peaking above the passband gain
     - at most 0.5 dB
     - 0.25 dB
     - ss_cold
   * - Attenuation at 60 MHz
     - at least 25 dB
     - 31.6 dB
     - ff_hot
   * - Second stage's Q
     - 0.9 to 1.1
     - 0.974 to 1.029
     - ff_hot, ss_cold
   * - Phase margin of the second stage's integrator loops
     - at least 60 deg
     - 97.8 deg
     - slow crossing
   * - Phase margin of the second stage's common-mode loops
     - at least 60 deg
     - 69.5 deg
     - slow crossing
   * - Second stage's output common mode under a 0.5 Vppd, 2 MHz tone
     - at most 30 mV from vocm
     - 19.9 mV
     - slow crossing
   * - Start-up after 1 us and 20 us supply ramps
     - at most 2 us
     - 0.04 us
     - ss_hot, 1 us ramp
   * - Output within 1% of the tone after the second stage turns on
     - at most 2 us
     - 0.05 us
     - ss_hot
   * - First stage's output within 1% of its tone after the second stage turns on or off
     - at most 0.5 us
     - 0.018 us
     - ss_hot
   * - Input-referred noise at 1 MHz, resistors and source included (``cascade_noise``, .noise)
     - at most 40 nV/rtHz at tt
     - 35.6 nV/rtHz
     - tt
   * - Cascade model against transistors, gain at 60 MHz
     - at most 0.5 dB
     - 0.091 dB
     - ss_cold

.. list-table:: Supply current (``cascade_supply``)
   :header-rows: 1

   * - Mode
     - tt
     - Range over the five points
   * - Third-order, both stages on
     - 5.52 mA
     - 3.99 mA (ss_cold) to 7.26 mA (ff_hot)
   * - First-order, second stage off
     - 2.22 mA
     - 1.62 mA (ss_cold) to 2.90 mA (ff_hot)
   * - Second stage alone, on
     - 3.30 mA
     - 2.37 mA (ss_cold) to 4.37 mA (ff_hot)
   * - Second stage alone, off
     - 0.2 uA
     - 0.01 uA (ss_cold) to 6.3 uA (ff_hot)

The second stage's codes that the trim picks run from 6 (fast devices, high passives, 85 C,
1.14 V) to 58 (slow crossing), and one code step moves the cascade's corner by at most 0.62%.
When the second stage turns on or off, the first stage's output common mode peaks 30 to 72 mV from
vocm for less than 0.5 us (``cascade_enable``), while its differential output stays within 1% of
its tone. The same rows hold at ten crossings of the range (``make crossings``).

Control logic
-------------

The codes and the mode are held by ``ctrl`` (``rtl/ctrl.sv``), a synchronous block on the
filter's supply whose outputs drive code5 to code0, biquad_code5 to biquad_code0 and
biquad_enable. It is clocked by the SoC's reference clock at up to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - reference clock, up to 100 MHz
   * - rst_n
     - input
     - reset, active low, asserted asynchronously and released through two flops
   * - code_in[5:0]
     - input
     - code from the SoC's register
   * - biquad_code_in[5:0]
     - input
     - second stage's code from the SoC's register
   * - biquad_enable_in
     - input
     - mode from the SoC's register, 1 for the third-order mode
   * - load
     - input
     - strobe that takes code_in, biquad_code_in and biquad_enable_in together on a rising edge
       of clk where ready is high
   * - ready
     - output
     - high from the second rising edge after rst_n's release
   * - code[5:0]
     - output
     - code to the filter's pins code5 to code0, 26 while in reset
   * - biquad_code[5:0]
     - output
     - code to biquad_code5 to biquad_code0, 29 while in reset
   * - biquad_enable
     - output
     - to biquad_enable, 0 while in reset

While rst_n is low, code is 26, biquad_code is 29, biquad_enable is 0 (the first-order mode) and
ready is low. Ready rises on the second rising edge of clk after rst_n goes high. A load is taken
on a rising edge where ready is high, and every bit of the three registers changes on that edge. A load on an edge where ready is low is refused and must be strobed
again, so you should wait for ready after every reset. A load strobed on the first edge after the
release is always refused.

.. list-table:: Logic figures (``signoff run signoff/ctrl.toml``)
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failed checks of the testbench around the model
     - 0
     - 0 of 102
   * - Unknown output bits after reset, Icarus
     - 0
     - 0
   * - Setup slack after routing, slow and fast library, 100 MHz, 5% derate
     - at least 0 ns
     - 5.97 ns and 6.58 ns
   * - Hold slack after routing, slow and fast library, 5% derate
     - at least 0 ns
     - 0.098 ns and 0.096 ns
   * - Violations after detailed routing
     - 0
     - 0

The routed block is 115.2 um x 117.2 um with 88 cells (1428 um2 of cell area) from the kit's
standard-cell library.

A load during a tone disturbs the output only briefly. With ``ctrl`` in the loop (the RTL through
ngspice's d_cosim, a ``sg13g2_buf_1`` on each code pin), a load from code 26 to 33 at a zero
crossing of a 2 MHz, 0.5 Vppd tone moves the output up to about 9 mV from the new steady tone at
tt, and the output is back within 1% of the tone 23 ns after the clock edge. The passband gain
moves from 6.09 to 6.07 dB.

.. list-table:: Code load during the tone (``filter_ctrl`` in ``signoff run signoff/bblpf.toml``, extracted OTA)
   :header-rows: 1

   * - Corner
     - Settling after the load's edge, 1% band
     - Gain before / after
   * - tt
     - 0.023 us
     - 6.09 / 6.07 dB
   * - ss_cold
     - 0.026 us
     - 6.21 / 6.19 dB
   * - ss_hot
     - 0.029 us
     - 6.03 / 6.01 dB
   * - ff_hot
     - 0.019 us
     - 5.95 / 5.94 dB

The limit that the design holds is 0.5 us at every corner.

Curves
------

.. figure:: figures/datasheet_response.png
   :width: 600

   Closed-loop response at the four corners at the default code 26 (``make plots``, extracted OTA).

.. figure:: figures/datasheet_swing.png
   :width: 600

   OTA loaded gain across the 0.5 Vppd output swing, from the closed-loop DC sweep of
   ``ota_swing`` (``make plots``, extracted OTA).

.. figure:: figures/datasheet_noise.png
   :width: 600

   OTA input-referred noise, network resistors excluded, divided by the noise gain as in
   ``ota_noise`` (``make plots``, extracted OTA).

.. figure:: figures/datasheet_startup.png
   :width: 600

   Tail current and output common mode after a 1 us supply ramp (``make plots``, extracted OTA).

The network's resistors dominate the filter's own noise. By hand, with Rin = 18 kOhm and
Rf = 38 kOhm at 300 K, they give sqrt(8 k T (Rin + Rin^2 / Rf)) = 29.6 nV/rtHz at the
differential input, against about 7 nV/rtHz from the OTA referred the same way (its 4.4 nV/rtHz
at tt times the noise gain of about 3, divided by the signal gain of 2). This figure is a hand
calculation and no bench prints it.

HD3 at 2 MHz and 0.5 Vppd, from a 10 us transient of the transistors (``hd3_tran``) and from the
model (``model``), at the default code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
   * - tt
     - -63.5 dBc
     - -63.4 dBc
   * - ss_cold
     - -62.1 dBc
     - -61.2 dBc
   * - ss_hot
     - -53.9 dBc
     - -53.4 dBc
   * - ff_hot
     - -57.4 dBc
     - -57.2 dBc

Distortion over level and frequency, from the real-number model at tt (``make linearity``, noise
off):

.. list-table::
   :header-rows: 1

   * - Frequency
     - Output
     - HD3
   * - 2 MHz
     - 0.1 / 0.3 / 0.5 / 0.6 Vppd
     - -91.9 / -72.7 / -63.4 / -59.8 dBc
   * - 1 / 2 / 5 / 10 MHz
     - 0.5 Vppd
     - -67.9 / -63.4 / -55.8 / -53.4 dBc

Composite transistors
---------------------

A T_m composite of a source unit (W_u, L_u) and a drain unit (m W_u, L_u) is equivalent at DC to
a uniform device of W_eq = m W_u and L_eq = (1 + m) L_u when the two units share one threshold,
following "Low Output Conductance Composite MOSFET's for High Frequency Analog Design" (DC
characteristics). ``make characterize`` compares them at 0.65 mA, tt, 27 C, for L_u of 0.13 to
0.5 um and m of 1 to 12 (``characterization/results.txt``).

**Equivalence at short length.** In this kit the equivalence breaks down over the whole range
characterized. The halo implants give each short unit a higher threshold than the long uniform
device, so at equal gate voltage the NMOS composite carries 37% to 88% less current than its
uniform equivalent, and the PMOS composite 16% to 55% less. Their gds part by more than 10% at
every L_u up to 0.5 um for m of 2 or more, and for the NMOS at m = 1 too; only the PMOS at m = 1
stays within 10% above 0.175 um. The parting favours the composite: the long uniform NMOS has a
drain-modulated halo barrier of its own and reaches a gm/gds of only 18 to 47, where the NMOS
composite reaches 25 to 142.

**Cost in speed.** The composite's transit time follows eqn. (5) of the same paper (Transit time)
in shape but runs above it, because the drain unit is no ideal long device and the measured gate
capacitance holds overlap and fringe charge. The input pair as built (L_u = 0.15 um, m = 12) takes
11.0 tau_u against 4.75 tau_u from eqn. (5), where tau_u is the source unit's own transit time, and
a uniform device of L_eq = 13 L_u would take about (1 + m)^2 = 169 tau_u (``make uniform``). At
L_u = 0.3 um and m = 12 the characterization gives 7.15 tau_u against 4.75 for the composite and
143 tau_u for the uniform device (``make characterize``).

**Against a uniform device of equal gm and gds.** ``make uniform`` biases one side of the input
pair at its tt operating point (0.75 mA, source at 0.353 V, drain at 0.805 V) and searches for
uniform NMOS devices with the same gm and gds at the same source and drain voltages
(``characterization/uniform_equivalent.txt``). Such a device exists at the same current only at a
length of 83 um, beyond the 10 um device whose threshold the kit's process specification quotes,
so it rests on the model's extrapolation, which was not checked. Up to 10 um no uniform device
reaches the composite's gm/gds at any current.

.. list-table:: One side of the input pair against uniform NMOS (``make uniform``, tt, 27 C)
   :header-rows: 1

   * - Device
     - W x L (um)
     - Current (mA)
     - gm/gds
     - Gate area (um2)
     - fT
     - V_DS needed (V)
   * - Composite
     - 132 + 1584 x 0.15
     - 0.75
     - 96
     - 257
     - 1.33 GHz
     - 0.204
   * - Uniform, equal gm and gds
     - 37,004 x 83
     - 0.75
     - 96
     - 3.1 million
     - 106 kHz
     - 0.159
   * - Uniform, equal gm, L of 10 um
     - 4,533 x 10
     - 0.75
     - 53
     - 45,000
     - 7.3 MHz
     - 0.145
   * - Uniform, equal gm and gds, any current
     - 17,658 x 104
     - 1.35
     - 96
     - 1.8 million
     - 140 kHz
     - 0.247

The composite does the uniform device's work in 1/12,000 of its gate area and at 12,600 times its
fT. It costs swing: it needs 0.204 V of V_DS against 0.159 V for the uniform device of equal gm
and gds at the same current, and at tt the 0.675 V output extreme leaves the pair 0.32 V. V_DS
needed is the least V_DS at the operating gate voltage at which gds stays within twice its
operating value.

Layout
------

The OTA core is 120.0 um x 107.9 um (12,952 um2), drawn by ``layout/ota.py`` from the kit's
PCells: the tail, the input pair in two common-centroid rows, the neutralizing dummies, and eight
rows of interdigitated loads in an N-well. ``signoff run signoff/ota.toml`` finds no DRC error,
matches LVS and extracts 2,643 fF of wiring. The bias, the CMFB and the network are not drawn yet.

.. figure:: figures/ota_layout.png
   :width: 500

   OTA core (``make layout-png``).

Model
-----

``model/bblpf.sv`` is a SystemVerilog real-number model of the filter's differential half circuit
for Icarus Verilog 13. It takes the OTA as the pi two-port of its extracted netlist at each corner
(transconductance with one pole, input, output and feedback admittances), the network's and the
CMFB's admittances with Cf, Cx and Co following the code, the 1 pF load, the OTA's secant gain
and feedback charge against output swing, its offset and its input noise, all from block benches
at the same corner (``scripts/model_bench.py``). Its closed-loop gain at 60 MHz lies within
0.021 dB of the transistors' at every corner, its gain at 20 MHz at codes 0 and 63 within
0.12 dB, and its HD3 at 2 MHz and 0.5 Vppd within 0.9 dB.

``model/biquad.sv`` adds the second stage, with each of its OTAs as a two-port read at the
cascade's operating point, and the cascade's model (the first stage's driving the second's) lies
within 0.089 dB of the transistors' gain at 60 MHz at the typical trim codes
(``cascade_model`` in ``signoff/cascade.toml``). It is linear, without a swing term.

The module ``bblpf_model`` has a ``code`` input, so that a testbench can drive it from ``ctrl``
(``benches/ctrl/ctrl_tb.sv``). Its parameters are plusargs, one for each line of the model
bench's ``model.params``. The swing tables are 33 values each (``swing_00`` to ``swing_32`` and
``charge_00`` to ``charge_32``) on a 25 mV grid of differential output from -0.4 to +0.4 V.
