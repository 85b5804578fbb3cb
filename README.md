# Baseband low-pass filter

This IP is a fully differential, first-order active-RC low-pass filter with a gain of 2 and a
20 MHz corner, for the receive chain of a low-power radio in IHP SG13G2. It runs from 1.14 to
1.32 V over -40 to 85 C. A single-stage OTA without a cascode does the work. Its input pair and
its PMOS loads are trapezoidal T_m composite transistors (a narrow source-side unit in series
with a wide drain-side unit), which give long-channel output conductance without a cascode's loss
of swing. A beta-multiplier on an rppd resistor, whose core is a replica of the input pair, biases
the OTA, so the pair's gm tracks the network's resistors. A differential-difference pair holds
the output common mode at vocm. Each feedback capacitor is a 6-bit bank of MIM units, switched
from the code pins, so the corner can be trimmed to 20 MHz within 3% at any point of the range.
A second-order stage can follow: a Tow-Thomas biquad (f0 20 MHz, Q 1, unit gain) on a scaled
copy of the OTA, with a bank and a common-mode loop of its own. Together the two stages make a
third-order Butterworth low-pass with its -3 dB point at 20 MHz, and an enable turns the second
stage off, so the IP runs as a first-order or a third-order filter. A small synchronous block,
`ctrl`, holds both codes and the mode for the SoC and changes every bit on one clock edge.

```
            Rin                          Rf || Cf
 vinp ---/\/\/---+------------------/\/\/ || ---------+
                 | vxp                                |
                 +----- inn    OTA    outp -----------+---- voutp
                 +----- inp           outn -----------+---- voutn
                 | vxn                                |     1 pF load
 vinn ---/\/\/---+------------------/\/\/ || ---------+     between outputs
            Rin                          Rf || Cf

 bias ---- vbn ----> OTA tail, CMFB tails
 bias ---- vbp ----> fixed half of each PMOS load
 cmfb <--- voutp, voutn, vocm;  cmfb ---- vcmfb ----> controlled half of each PMOS load
 code5..code0 ----> inverters ----> switches of the MIM bank in each Cf

 voutp/voutn of the first stage (vout1p, vout1n in bblpf3) ----> biquad ----> voutp, voutn
 biquad: lossy integrator (OTA 1, Rq || C1) -> integrator (OTA 2 x2, C2) -> Rfb, crossed, back to OTA 1
 biquad_code5..0 ----> both integrators' banks;  biquad_enable ----> its own bias legs, input switches, output holds
```

## Results

The OTA core is drawn and every transistor row simulates its extraction (capacitance only), with
the bias, CMFB and network from their schematics (SPICE netlists with the kit's junction areas and
estimated wire loads). signoff labels these rows "met on the schematic", because in a
configuration of kind models it names the netlist of a listed cell's schematic even where it ran
the extraction (listed as a 'tool:' item in `signoff/pending`). The rows of the specification come
from `signoff run signoff/bblpf.toml` at the corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C,
high passives), ss_hot (1.14 V, 85 C, high passives) and ff_hot (1.32 V, 85 C, low passives), with
the corner bank at its default code 26. The range rows come from `signoff run signoff/range.toml`
at every process corner at 1.14 V and 85 C with low passives, which the locked corners do not
reach, and `signoff run signoff/extremes.toml` holds the slow and cold mismatch point and the two
crossings of passives against devices. `signoff run signoff/ota.toml` signs off the drawn OTA
alone (DRC, LVS, extraction and its loaded UGF), and `signoff run signoff/ctrl.toml` the control
logic (its testbench around the model, its reset test and the kit's OpenROAD flow). The worst corner is named where a row holds at
every corner. Rows marked as the project's own have no limit in the specification and hold the
figures that the design sets itself.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| Loaded open-loop DC gain | at least 33 dB | 33.98 dB | ff_hot | 0.98 dB |
| Loaded OTA unity-gain frequency | at least 250 MHz | 281.3 MHz | ss_hot | 13% |
| Loop phase margin | at least 60 deg | 67.3 deg | ss_cold | 7.3 deg |
| Least gain across a 0.5 Vppd output | at least 28 dB | 33.04 dB | ff_hot | 5.04 dB |
| OTA input noise at 1 MHz, resistors excluded | at most 12 nV/rtHz | 5.03 nV/rtHz | ss_hot | |
| Input offset sigma at the OTA input, 30 fixed seeds | at most 4 mV | 2.42 mV on the schematic (2.25 mV on the merged extraction) | tt | 1.58 mV |
| Common-mode loop phase margin | at least 60 deg | 76.7 deg | ss_cold | |
| Bias settling after 1 us and 20 us ramps | at most 2 us | 0.017 us | ss_hot, 1 us ramp | |
| Common-mode settling after 1 us and 20 us ramps | at most 2 us | 0 us | every corner | |
| Supply current | at most 2.5 mA at tt | 2.22 mA | tt | 11% |
| Passband gain at 2 MHz, 0.5 Vppd out, tt | 5.52 to 6.52 dB | 6.09 dB | tt | |
| Passband gain at 2 MHz, every corner | 5.0 to 6.8 dB | 5.95 to 6.21 dB | ff_hot, ss_cold | |
| -3 dB corner, tt, default code | 18 to 22 MHz | 20.42 MHz | tt | |
| -3 dB corner, every corner, default code | 15 to 27 MHz | 17.44 to 21.04 MHz | ss_hot, ff_hot | |
| Output common mode under the tone, 0.9 and 0.8 V source common mode (project's own) | at most 30 mV | 13.4 mV | ss_cold, 0.8 V | |
| Corner at the trimmed code, 12 points (project's own) | 19.4 to 20.6 MHz | 19.91 to 20.08 MHz | ff, high passives, 1.14 V, 85 C; ff_hot | |
| Loop phase margin at the trimmed code, 12 points (project's own) | at least 60 deg | 66.7 deg | ss_cold | |
| Largest step to a neighbouring code, 12 points (project's own) | at most 3% | 1.31% | ff, high passives, 1.14 V, 85 C | |
| Loaded DC gain at 1.14 V, 85 C, every process | at least 33 dB | 33.35 dB | ff, low passives | 0.35 dB |
| Least swing gain at 1.14 V, 85 C, every process | at least 28 dB | 30.96 dB | ff, low passives | 2.96 dB |
| Loaded DC gain in 30 mismatch samples, ff, 1.14 V, 85 C | at least 33 dB | 33.11 dB | sample 8 | 0.11 dB |
| Loaded UGF in 30 mismatch samples, slow and cold | at least 250 MHz | 270.7 MHz | ss_cold, sample 23 | 8% |
| Drawn OTA alone: DRC, LVS, loaded UGF | zero errors, match, at least 250 MHz | clean, match, 281.3 MHz | ss_hot | |
| Loaded DC gain, stretch | at least 38 dB | 33.98 dB, missed | ff_hot | |
| Model against transistors at 60 MHz | at most 0.5 dB | 0.021 dB | ss_cold | |
| Loaded DC gain of the model (project's own) | at least 33 dB | 34.00 dB | ff_hot | 1.00 dB |
| Model against transistors at 20 MHz, codes 0 and 63 (project's own) | at most 0.5 dB | 0.117 dB | ss_cold | |
| Output settling after a code load by ctrl during the tone (project's own) | at most 0.5 us | 0.029 us | ss_hot | |
| Passband gain after that load, code 33 (project's own) | 5.0 to 6.8 dB | 5.94 to 6.19 dB | ff_hot, ss_cold | |
| ctrl: failed checks of the testbench around the model | 0 | 0 of 102 | | |
| ctrl: unknown output bits after reset | 0 | 0 | | |
| ctrl: setup slack after routing, slow and fast library, 100 MHz, 5% derate | at least 0 ns | 5.97 ns | slow | |
| ctrl: hold slack after routing, slow and fast library, 5% derate | at least 0 ns | 0.096 ns | fast | |
| ctrl: violations after detailed routing | 0 | 0 | | |
| Closed-loop HD3 at 2 MHz, 0.5 Vppd, stretch (model) | at most -55 dBc | -53.4 dBc, missed (-63.4 at tt) | ss_hot | |
| Model's HD3 against the transistors' transient at 2 MHz, 0.5 Vppd (project's own) | at most 3 dB | 0.90 dB | ss_cold | |

The offset row's 2.42 mV is on the schematic that the specification names, from `signoff sim
signoff/bblpf.toml offset --corner tt --schematic --samples 30` (mismatch seeds 1 to 30), and is
referred to the OTA input; the 2.25 mV beside it is the merged extraction's, from `signoff run
signoff/bblpf.toml`. The datasheet's Performance section says why the two differ and gives the
figure at the filter input.

The twelve points of the trim rows are the four corners, the five range corners and the three of
`signoff/extremes.toml`. The trimmed code runs from 8 (fast devices, high passives, 85 C, 1.14 V)
to 52 (slow devices, low passives, -40 C, 1.32 V). A code trimmed at 27 C moves the corner by
+6.5% at -40 C and -7.5% at 85 C at tt, so the 3% holds at the temperature of the trim.

`make crossings` runs the blocks' shortest benches, the common mode under the tone and the trim
search at the points where the range's extremes cross (slow and cold, fast and hot at the low
supply, each process extreme with the opposite passives, sf and fs), outside CI, on the extracted
OTA, and every figure holds there. The tightest are the untrimmed corner, 15.51 MHz with fast
devices, high passives, 85 C and 1.14 V and 25.90 MHz with slow devices, low passives, -40 C and
1.32 V, and the loop phase margin at the default code, 61.9 degrees at the latter.
`doc/design_notes.rst` gives the crossings' figures.

The model rows come from the `model` bench of `signoff/bblpf.toml`, which reads the extracted
OTA's two-port and the other blocks at each corner, runs the SystemVerilog model
(`model/bblpf.sv`) in Icarus Verilog and compares its closed-loop gain at 60 MHz with an AC run of
the same netlists, its gain at 20 MHz at codes 0 and 63 with AC runs at those codes, and its HD3
at 2 MHz and 0.5 Vppd with `hd3_tran`, a 10 us transient of the whole filter. The model's swing
term is the OTA's secant gain and the charge of its feedback capacitance across the swing, both
read at points of `ota_swing`'s DC sweep. `make linearity` sweeps the model's distortion over
level and frequency at tt (`characterization/linearity.txt`, outside CI).

The settling and gain after a load come from `filter_ctrl`, which runs the whole filter with
`ctrl` in the loop: the RTL in Icarus through ngspice's d_cosim, and one of the kit's
`sg13g2_buf_1` cells at transistor level on each code pin. It resets the logic, loads code 33 at a
zero crossing of a 2 MHz, 0.5 Vppd tone, reads the code back from the pins and measures the
output against a sine fitted 1 us after the load.

## Third-order mode

The third-order filter (`cells/bblpf3.spice`) is judged by `signoff run signoff/cascade.toml` at
tt, ss_cold, ss_hot, ff_hot and slow devices with low passives at -40 C and 1.32 V, where the
loops have least margin, on the first stage's extracted OTA and the second stage's schematics.
The specification names no limit for this mode, so every row is the project's own. The command
bench `cascade_trim` trims the first stage inside the cascade, then the second stage's code for
the cascade's -3 dB point, and runs the loops at those codes.

| Row (project's own) | Limit | Worst figure | Corner |
|---|---|---|---|
| Second stage's Q at the trimmed codes | 0.9 to 1.1 | 0.974 to 1.029 | ff_hot, ss_cold |
| Second stage's Q at the default codes | 0.9 to 1.1 | 0.986 to 1.044 | tt, slow crossing |
| Least phase margin of the two integrator loops | at least 60 deg | 97.8 deg | slow crossing |
| Least phase margin of the two common-mode loops | at least 60 deg | 69.5 deg | slow crossing |
| Cascade's passband gain at 2 MHz, tt | 5.52 to 6.52 dB | 6.02 dB | tt |
| Cascade's peaking | at most 0.5 dB | 0.25 dB | ss_cold |
| Cascade's -3 dB corner at the trimmed codes | 19.4 to 20.6 MHz | 19.97 to 20.04 MHz | ss_cold |
| Cascade's attenuation at 60 MHz | at least 25 dB | 31.6 dB | ff_hot |
| Largest corner step from the second stage's trimmed code | at most 3% | 0.62% | ss_cold |
| Second stage's output common mode under the 0.5 Vppd tone | at most 30 mV | 19.9 mV | slow crossing |
| Start-up of the cascade after 1 us and 20 us ramps | at most 2 us | 0.04 us | ss_hot, 1 us ramp |
| Cascade's output settled after the second stage turns on | at most 2 us | 0.05 us | ss_hot |
| First stage's output settled after the second stage turns on or off | at most 0.5 us | 0.018 us | ss_hot |
| First stage's common mode from 0.5 us after that | at most 30 mV | 12.3 mV | ff_hot |
| First-order mode in the top against the first stage alone, corner | at most 1% | 0.19% | slow crossing |
| First-order mode in the top against the first stage alone, gain | at most 0.05 dB | 0.0001 dB | |
| Supply current, third-order mode, tt | at most 6 mA | 5.52 mA | tt |
| Supply current, first-order mode with the second stage off, tt | at most 2.5 mA | 2.22 mA | tt |
| Second stage's current when off | at most 20 uA | 6.3 uA | ff_hot |
| Second stage's outputs when off | within 50 mV of vss | 0.2 mV | ff_hot |
| Cascade's input noise at 1 MHz, resistors included | at most 40 nV/rtHz | 35.6 nV/rtHz | tt |
| Cascade model against transistors at 60 MHz | at most 0.5 dB | 0.091 dB | ss_cold |

The same rows hold at ten crossings outside CI (`make crossings`, which runs
`characterization/crossings_cascade.toml` and `crossings_cascade_hot.toml`); `doc/design_notes.rst`
gives their figures. The second stage's trimmed code runs from 6 (fast devices, high passives,
85 C, 1.14 V) to 58 (slow devices, low passives, -40 C, 1.32 V). The output integrator's loop
crosses at 11.8 to 14.9 times f0, short of the 15 times that its sizing aimed at;
`doc/design_notes.rst` gives the reasons and the topology study (`make biquad-study`).

The cascade model (`cascade_model`, `scripts/cascade_model.py` and `model/biquad.sv`) drives the
second stage's model, built from its OTAs' two-ports and its network at the cascade's operating
point, from the first stage's model, and compares the cascade's gain at 60 MHz with an AC run of
the same netlists, at the typical trim codes 21 and 29.

## Open items and faults

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints on every run. Six deliberate slips are planted by the faults checks: a start-up
device on the wrong node (`tests/faults/startup_wrong_node.patch`, which must fail the bias
start-up row), an input pair built with its narrow unit on the drain side
(`tests/faults/composite_narrow_drain.patch`, which must fail the model's loaded-gain row and the
OTA's), and a gate of the input pair's layout on the wrong input (`tests/faults/pair_gate_slip.patch`,
which must fail LVS), a code register that takes its three low bits on the falling clock edge
(`tests/faults/ctrl_split_edge.patch`) and a second-stage enable reset by rst_n instead of ready
(`tests/faults/ctrl_enable_unsynced.patch`), both of which must fail the logic's testbench, and a
second-stage damping resistor that ends on the wrong integrator's node
(`tests/faults/biquad_damping_wrong_node.patch`, which must fail the second stage's Q row).

## Layout

The OTA core is 120.0 um x 107.9 um (12,952 um2). From the bottom: the tail, the input pair in
two common-centroid rows, the neutralizing dummies, and eight rows of interdigitated loads in an
N-well, joined by mirrored Metal3 spines. `make layout` draws it into `build/gds/ota.gds` and
checks LU.b and the wide-metal spacing with `scripts/rule_check.py`, `make extract` extracts it
and merges its parallel fingers into `build/extracted/ota_merged.spice`, and `make layout-png`
renders the picture below.

![OTA core layout](doc/figures/ota_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.14 to 1.32 V |
| vss | supply | ground and substrate |
| vinp, vinn | input | differential input, 0.9 V common mode, 18 kOhm per side |
| voutp, voutn | output | differential output, gain -2 (6.02 dB), 0.5 Vppd, 1 pF load |
| vocm | input | output common-mode reference, 0.8 V, gates only |
| code5 to code0 | input | corner bank code, code5 the most significant bit; a high bit adds its branch of 2^bit MIM units (3.6 fF each) to Cf in both halves, so a higher code lowers the corner; CMOS levels between vss and vdd, two inverter gates a pin; the benches set 26 |

The third-order top `bblpf3` has the same pins, with these changes and additions.

| Port | Direction | Description |
|---|---|---|
| vout1p, vout1n | output | first stage's output, gain -2; the output of the first-order mode, where the 1 pF load goes |
| voutp, voutn | output | second stage's output, gain -2 in the passband, third-order Butterworth response at 20 MHz, 0.5 Vppd, 1 pF load |
| biquad_code5 to biquad_code0 | input | second stage's bank code, both integrators; a high bit adds 2^bit units of 7.9 fF to each integrating capacitor, so a higher code lowers f0; two inverter gates a pin; the benches set 29 |
| biquad_enable | input | high turns the second stage on; low cuts its bias and its input, holds its outputs at vss, and it draws leakage only |

The control logic `ctrl` sits beside the filter on the same supply and is clocked by the SoC's
reference clock.

| Port | Direction | Description |
|---|---|---|
| clk | input | reference clock, up to 100 MHz |
| rst_n | input | reset, active low, asserted asynchronously and released through two flops |
| code_in[5:0] | input | code from the SoC's register |
| biquad_code_in[5:0] | input | second stage's code from the SoC's register |
| biquad_enable_in | input | mode from the SoC's register, 1 for the third-order mode |
| load | input | strobe that takes code_in, biquad_code_in and biquad_enable_in together on a rising edge of clk where ready is high |
| ready | output | high from the second rising edge after rst_n's release; a load while it is low is refused |
| code[5:0] | output | to code5 to code0, 26 while in reset |
| biquad_code[5:0] | output | to biquad_code5 to biquad_code0, 29 while in reset |
| biquad_enable | output | to biquad_enable, 0 while in reset, so the filter starts in the first-order mode |

Every bit of code, biquad_code and biquad_enable changes on the load's edge.

The cells are in `cells/`, one block a file: `bias.spice`, `ota.spice`, `cmfb.spice`,
`rcnet.spice`, and the top level `bblpf.spice`, which only joins them. The second stage's blocks
are `biquad_ota.spice`, `biquad_net.spice` (written by `cells/biquad_net.py`, `make biquad-net`)
and `biquad_bias.spice`, with two instances of `cmfb.spice`; `biquad.spice` joins them and
`bblpf3.spice` joins both stages. The OTA core's layout is
drawn by `layout/ota.py`, the control logic is `rtl/ctrl.sv` with its flow setup in `flow/ctrl/`
and its testbenches in `benches/ctrl/`, the real-number model is `model/bblpf.sv`, and
`doc/datasheet.rst` is the datasheet.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, Python 3
with pytest, numpy and the klayout module, Icarus Verilog (`iverilog` and `vvp`) with ngspice's
d_cosim shim for it (`ivlng.so`), the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`) with `yosys` and `openroad`, and `signoff`,
the project's sign-off command, which brings KLayout's DRC, Magic and netgen. The last line that
`signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list. `make characterize` also needs matplotlib,
which the target installs with pip.

`.ci/run` installs make and Debian's `iverilog` package with apt, and pytest, numpy and klayout
with pip. The kit, ngspice 45 with its d_cosim shim, Magic, netgen, the OpenROAD flow scripts with
Yosys and OpenROAD, and `signoff` must already be on the machine, because Debian's package source
has no Magic, OpenROAD or flow scripts, offers ngspice 44.2 rather than the 45 that the kit's
compiled models were run with here, and carries neither the kit nor `signoff`. The d_cosim shim
loads the `.vvp` through the Icarus 13 runtime that came with ngspice, so `make rtl` must find
Icarus 13's `iverilog` first on the path. Icarus Verilog 13
is used where it is on the path, and Debian's 12.0 also runs the model (the model bench at tt gave the same rows).

The filter's benches simulate the extracted OTA, which `make sim` draws and extracts first. To run
the filter at tt and print its passband gain, -3 dB corner and gain at 60 MHz:

```
make sim BENCH=filter_ac CORNER=tt
```

Any other bench of `signoff/bblpf.toml` runs the same way (for example `BENCH=ota_loop`). To run
the netlist check, draw and extract the OTA, run the tests and print the open items, then the
whole sign-off of the six configurations, as CI does:

```
make ci
make signoff
```

`bash .ci/run` on a clean clone of commit bad38f9 with an empty HOME, which also installs the
packages, took 1109 s (18 min 29 s) on an 8-core machine (381 tests passed), and every
configuration gave `SIGNOFF PASS`. It runs the first stage's configuration, whose planted faults
take longest, beside the others. `make crossings`, outside CI, took 657 s on an 8-core machine
when the cells last changed (five configurations, two of them the third-order filter's), and has
not been run since.

`make logic` runs the control logic's testbench and reset test, and `make flow` its OpenROAD flow
into `build/flow/ctrl/` (about a minute on one core).

Outside CI, `make crossings` runs the range's crossing points (the third-order filter's too), `make biquad-study` the second
stage's topology study, `make characterize` the
composite-transistor characterization, `make uniform` the comparison with a uniform device of equal
gm and gds, `make linearity` the model's distortion sweep and `make plots` the datasheet's curves.
`doc/design_notes.rst` and `doc/design_review.rst` record the design decisions and the review of
the plan.
