# Baseband low-pass filter

This IP is a fully differential, first-order active-RC low-pass filter with a gain of 2 and a
20 MHz corner, for the receive chain of a low-power radio in IHP SG13G2. It runs from 1.14 to
1.32 V over -40 to 85 C. A single-stage OTA without a cascode does the work. Its input pair and
its PMOS loads are trapezoidal T_m composite transistors (a narrow source-side unit in series
with a wide drain-side unit), which give long-channel output conductance without a cascode's loss
of swing. A beta-multiplier on an rppd resistor, whose core is a replica of the input pair, biases
the OTA, so the pair's gm tracks the network's resistors. A differential-difference pair holds
the output common mode at vocm.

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
```

## Results

The OTA core is drawn and every transistor row simulates its extraction (capacitance only), with
the bias, CMFB and network from their schematics (SPICE netlists with the kit's junction areas and
estimated wire loads). The rows of the specification come from `signoff run signoff/bblpf.toml`
at the corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, high passives), ss_hot (1.14 V, 85 C,
high passives) and ff_hot (1.32 V, 85 C, low passives). The range rows come from `signoff run
signoff/range.toml` at every process corner at 1.14 V and 85 C with low passives, which the
locked corners do not reach, and from 30 mismatch samples at slow and cold. `signoff run
signoff/ota.toml` signs off the drawn OTA alone (DRC, LVS, extraction and its loaded UGF). The
worst corner is named where a row holds at every corner.

| Row | Limit | Worst figure | Corner | Margin |
|---|---|---|---|---|
| Loaded open-loop DC gain | at least 33 dB | 34.07 dB | ff_hot | 1.07 dB |
| Loaded OTA unity-gain frequency | at least 250 MHz | 279.8 MHz | ss_hot | 12% |
| Loop phase margin | at least 60 deg | 68.7 deg | ss_cold | 8.7 deg |
| Least gain across a 0.5 Vppd output | at least 28 dB | 32.41 dB | ss_hot | 4.41 dB |
| OTA input noise at 1 MHz, resistors excluded | at most 12 nV/rtHz | 5.02 nV/rtHz | ss_hot | |
| Input offset sigma, 30 fixed seeds | at most 4 mV | 2.25 mV | tt | |
| Common-mode loop phase margin | at least 60 deg | 74.0 deg | ss_cold | |
| Bias settling after 1 us and 20 us ramps | at most 2 us | 0.016 us | ss_hot, 1 us ramp | |
| Common-mode settling after 1 us and 20 us ramps | at most 2 us | 0 us | every corner | |
| Supply current | at most 2.5 mA at tt | 2.05 mA | tt | |
| Passband gain at 2 MHz, 0.5 Vppd out, tt | 5.52 to 6.52 dB | 6.08 dB | tt | |
| Passband gain at 2 MHz, every corner | 5.0 to 6.8 dB | 5.95 to 6.20 dB | ff_hot, ss_cold | |
| -3 dB corner, tt | 18 to 22 MHz | 20.35 MHz | tt | |
| -3 dB corner, every corner | 15 to 27 MHz | 17.27 to 21.10 MHz | ss_hot, ff_hot | |
| Loaded DC gain at 1.14 V, 85 C, every process | at least 33 dB | 33.37 dB | ff, low passives | 0.37 dB |
| Least swing gain at 1.14 V, 85 C, every process | at least 28 dB | 30.44 dB | fs, low passives | 2.44 dB |
| Loaded UGF in 30 mismatch samples, slow and cold | at least 250 MHz | 269.3 MHz | ss_cold, sample 23 | 8% |
| Drawn OTA alone: DRC, LVS, loaded UGF | zero errors, match, at least 250 MHz | clean, match, 279.8 MHz | ss_hot | |
| Loaded DC gain, stretch | at least 38 dB | 34.07 dB, missed | ff_hot | |
| Model against transistors at 60 MHz | at most 0.5 dB | 0.010 dB | ss_cold | |
| Loaded DC gain of the model | at least 33 dB | 34.09 dB | ff_hot | 1.09 dB |
| Closed-loop HD3 at 2 MHz, 0.5 Vppd, stretch (model) | at most -55 dBc | -39.1 dBc, missed (-55.5 at tt) | ss_hot | |

Before the OTA was drawn, its schematic held 300 MHz of loaded UGF and 77.4 degrees of loop phase
margin at the worst locked corner, against the 275 MHz that was kept for the layout. The
extraction took 7% of the UGF and moved the loop's crossover from 25 to 20 MHz, and Cf was trimmed
again on it. `make crossings` runs the blocks' shortest benches at the points where the range's
extremes cross (slow and cold, fast and hot at the low supply, each process extreme with the
opposite passives, sf and fs), outside CI, and every figure holds there on the extracted OTA. The
tightest are the -3 dB corner, 15.36 MHz with fast devices, high passives, 85 C and 1.14 V and
26.00 MHz with slow devices, low passives, -40 C and 1.32 V, and the loop phase margin, 62.8
degrees at the latter. `doc/design_notes.rst` gives the crossings' table.

The model rows come from the `model` bench of `signoff/bblpf.toml`, which reads the extracted
OTA's two-port and the other blocks at each corner, runs the SystemVerilog model
(`model/bblpf.sv`) in Icarus Verilog and compares its closed-loop gain at 60 MHz with an AC run of
the same netlists. `make linearity` sweeps the model's distortion over level and frequency at tt
(`characterization/linearity.txt`, outside CI).

The rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints on every run. Three deliberate slips are planted by the faults checks: a start-up
device on the wrong node (`tests/faults/startup_wrong_node.patch`, which must fail the bias
start-up row), an input pair built with its narrow unit on the drain side
(`tests/faults/composite_narrow_drain.patch`, which must fail the model's loaded-gain row and the
OTA's), and a gate of the input pair's layout on the wrong input (`tests/faults/pair_gate_slip.patch`,
which must fail LVS).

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

The cells are in `cells/`, one block a file: `bias.spice`, `ota.spice`, `cmfb.spice`,
`rcnet.spice`, and the top level `bblpf.spice`, which only joins them. The OTA core's layout is
drawn by `layout/ota.py`, the real-number model is `model/bblpf.sv`, and `doc/datasheet.rst` is
the datasheet.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, Python 3
with pytest, numpy and the klayout module, Icarus Verilog (`iverilog` and `vvp`), and `signoff`,
the project's sign-off command, which brings KLayout's DRC, Magic and netgen. The last line that
`signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list. `make characterize` also needs matplotlib,
which the target installs with pip.

`.ci/run` installs make and Debian's `iverilog` package with apt, and pytest, numpy and klayout
with pip. The kit, ngspice 45, Magic, netgen and `signoff` must already be on the machine, because
Debian's package source has no Magic, offers ngspice 44.2 rather than the 45 that the kit's
compiled models were run with here, and carries neither the kit nor `signoff`. Icarus Verilog 13
is used where it is on the path, and Debian's 12.0 also runs the model (the model bench at tt gave the same rows).

The filter's benches simulate the extracted OTA, which `make sim` draws and extracts first. To run
the filter at tt and print its passband gain, -3 dB corner and gain at 60 MHz:

```
make sim BENCH=filter_ac CORNER=tt
```

Any other bench of `signoff/bblpf.toml` runs the same way (for example `BENCH=ota_loop`). To run
the netlist check, draw and extract the OTA, run the tests and print the open items, then the
whole sign-off of the four configurations, as CI does:

```
make ci
make signoff
```

`bash .ci/run` on a clean clone, which also installs the packages, took 176 s on an 8-core machine,
and every configuration gave `SIGNOFF PASS`.

Outside CI, `make crossings` runs the range's crossing points, `make characterize` the
composite-transistor characterization, `make uniform` the comparison with a uniform device of equal
gm and gds, `make linearity` the model's distortion sweep and `make plots` the datasheet's curves.
`doc/design_notes.rst` and `doc/design_review.rst` record the design decisions and the review of
the plan.
