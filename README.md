<!-- ----------------------------------------------------------------------------
     README.md    Wenra column readout channel
     ---------------------------------------------------------------------------- -->

# Wenra column readout channel

Wenra reads one pixel column of a high-frame-rate vision sensor on IHP SG13G2 and delivers a held
delta double sampling (DDS) output to a 1 pF ADC sampling capacitor. A 3T pixel of sg13_hv devices
at 3.3 V drives the column through its source follower, a composite hv NMOS sink biases the line,
and a unity-gain switched-capacitor stage on a two-stage OTA with a folded-cascode first stage
(sg13_lv, 1.2 V) forms the difference between the signal and reset levels. A test mux drives a replica follower with two
tester-forced levels, so a production tester measures the channel gain without light. A
SystemVerilog sequencer generates the switch phases of a 250 ns row from a 200 MHz clock.

The output falls from 0.8 V (dark) to 0.3 V (full scale), and

    Vout = VREF_OUT - (Cin/Cf) * (Vcol,rst - Vcol,sig)

with Vcol,sig taken when S_AZ opens and Vcol,rst at the end of the transfer. The column sink and
the OTA's first-stage load and second-stage source are composite split-length devices, three equal
devices in series acting as one device of three times the length.

```
 bench photodiode      3T pixel (3.3 V)          column (2 pF)          SC stage (1.2 V)
 Iph, 20 fF ──► PD ─┬─ MRST (hv PMOS) to VRST                          S_REF ── VREF_OUT
                    └─ MSF ── MSEL ──┬──────────── S_COL ──┤Cin├──┬──┤Cf├──┬── S_FB ──┬── OUT ── 1 pF
 test mux: VTH/VTL ─ TG ─ replica MSF ── MSEL ──┤                 INN ── S_AZ ──────────┤
                                     │                             └─ OTA (-)  (+) VCM   │
                                   col_sink (3 x hv NMOS)             folded cascode   ──┘
 IREF 10 uA ─► bias_tree ─► VB_COL, VBN, VBN_C, VBP, VCP, VCN      column_sequencer ─► phase drivers ─► level shifters
```

## 1 Results

The table below gives each figure of the specification and each project goal at the four corners.
The first number comes from `signoff run signoff/wenra.toml` (the run that `make test` makes, here
in `.ci/run` on 2026-12-23 at commit 56cce6a), in which the sampling core is its extracted layout and the other blocks are their
schematics. The second number, where the layout touches the figure, comes from the same benches
with every block as schematic (`signoff sim signoff/wenra.toml channel ota_loop linearity offset
testpath overrange --schematic`). The DC gain, headroom, feedthrough, shifter and model OTA gain
figures come from benches or block runs that hold no part of the drawn core, so they have one
number; the model agreement compares the model with a read of the drawn core. The schematic
offset sigma is over 29 samples, because one schematic sample stopped at its initial time point
(Design failures, section 2.12). Note that signoff
labels every row of this configuration "on the schematic"; its run folders show the extracted
sc_core netlist in every bench that includes the core. Corners are typical (tt, 1.2 V and 3.3 V,
27 C), slow_cold (ss, 1.08 V and 2.97 V, -20 C), slow_hot (ss, 1.08 V and 2.97 V, 85 C) and
fast_cold (ff, 1.32 V and 3.63 V, -20 C).

| figure | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| settling to 0.5 mV, ns | at most 60 | 37.9 / 36.4 | 39.3 / 37.8 | 47.4 / 45.7 | 31.3 / 29.9 |
| phase margin, transfer, deg | at least 60 | 67.6 / 72.3 | 70.0 / 74.9 | 72.1 / 76.8 | 62.1 / 66.8 |
| OTA DC gain, 0.3 to 0.8 V, dB | at least 66 | 83.9 | 84.7 | 80.0 | 85.1 |
| nonlinearity, % of 0.5 V | at most 0.1 | 0.0038 / 0.0085 | 0.0021 / 0.0096 | 0.0027 / 0.0067 | 0.0078 / 0.0074 |
| offset sigma, mV, 30 samples | at most 2 | 0.35 / 0.29 |  |  |  |
| test-path gain match, % | at most 0.2 | 0.036 / 0.072 | 0.055 / 0.046 | 0.170 / 0.152 | 0.088 / 0.043 |
| power, mW | at most 0.9 | 0.826 / 0.821 |  |  |  |
| DDS gain, PD to output | 0.7 to 1.0 | 0.832 / 0.820 |  |  |  |
| DDS error, mV | at most 10 | 3.47 / 10.64 | 1.43 / 8.02 | 2.69 / 8.26 | 4.80 / 14.07 |
| model agreement, mV | at most 2 | 0.22 | 0.54 | 0.60 | 0.11 |
| OTA gain of the model, dB (project row) | at least 76 | 83.9 | 84.7 | 80.0 | 85.1 |
| autozero phase margin, deg (goal) | at least 45 | 57.9 / 65.0 | 61.8 / 68.7 | 63.6 / 69.8 | 49.8 / 57.8 |
| least margin to vdsat, mV (goal) | at least 60 | 65.1 | 62.9 | 62.9 | 67.2 |
| dark read after test row, mV (goal) | at most 10 | 0.57 / 11.81 | 1.09 / 9.29 | 0.75 / 9.98 | 1.10 / 14.87 |
| dark read after overrange, mV (goal) | at most 10 | 4.93 / 16.17 | 1.90 / 12.14 | 9.91 / 18.91 | 3.60 / 17.39 |
| reset feedthrough, mV (goal) | at most 30 | 18.7 | 17.4 | 17.9 | 19.9 |
| level shifter delay, ns (goal) | at most 2 | 0.82 | 1.13 | 1.30 | 0.58 |

The S_AZ dummy is sized for the drawn core, where INN's wiring shifts the residue of S_AZ by about
-12 mV (Design failures, section 1.12). The schematic therefore reads 9 to 15 mV high in the dark
and misses the DDS error row and the dark-read goals; the rows are judged on the extracted core. The
sequencer rows are met (0 bench failures, 0 unknown outputs after reset, slack 0.328 ns slow and
0.081 ns fast, 0 routing violations). The settling stretch row of 40 ns is missed at slow_hot
(47.4 ns); the DC gain stretch row of 76 dB is met (80.0 dB at slow_hot).

The real-number model of the channel (`model/channel_model.sv`) takes its parameters from block
runs that its bench makes at each corner, and gives the held output of a full-scale read within
0.22, 0.54, 0.60 and 0.11 mV of the transistors at the four corners. The sequencer's
self-checking bench drives it and checks the held output of every judged row. The datasheet gives
the model's parameters, the pixel ramps, the tester's sequence, the split-length study and the
noise estimate (0.92 to 1.08 mV rms, an estimate from .noise plus kT/C).

The sampling core passes its own sign-off, `signoff run signoff/sc_core.toml`: zero DRC errors,
an LVS match, and a transfer phase margin of 67.6, 70.0, 72.1 and 62.1 degrees at the four corners
on the extracted netlist. Its area is 21,753 um2.

![Sampling core layout](doc/plots/sc_core_layout.png)

The read below is the channel bench at typical from the sign-off run, on the drawn core. The
photodiode is exposed before the row, sampled in SHS (S_AZ opens at 345 ns), reset at 365 ns, and
the transfer from 425 ns carries the column's reset-signal difference onto the held output.

![Full-scale read at typical](doc/plots/channel_read.png)

Open items, with their best figures and reasons, are listed in `signoff/pending`, which CI prints
on every run.

## 2 Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45
with XSPICE d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
Magic, KLayout, Tcl 8.6 with tcltest, and `signoff`, the sign-off tool that judges every figure against
the specification. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make channel` | netlists the cells, builds the sequencer and runs the whole channel at typical, printing its figures |
| `make test` | what CI runs: the build, the tcltest cases and `signoff run` on every configuration in `signoff/`, then the open items |

`make sim BENCH=name CORNER=corner` runs one bench at one corner, `make column-settle` repeats the
column run at slow_hot and `make sequencer` runs the logic bench and reset test alone. `make layout`
draws the sampling core in Magic into `build/layout/sc_core.gds`, and `make layout-plot` redraws
`doc/plots/sc_core_layout.png` from it in KLayout. The targets below run outside CI and record
what the datasheet gives, failures included.

| command | what it runs |
|---|---|
| `make model` | the model bench at the four corners |
| `make model-params` | the model bench at typical, rewriting `model/typical.params` for the sequencer bench |
| `make model-linearity` | fine linearity from the model, 61 levels a corner |
| `make ramps` | the whole channel over five pixel levels at the four corners |
| `make test-sequence` | the tester's sequence at the four corners |
| `make splitlength`, `make noise` | the split-length study and the noise estimate |
| `make crossings` | the short benches at the four crossing corners |
| `make plot-runs`, `make plots` | the runs behind the datasheet's plots, and the plots from them |

`make plots` needs matplotlib (`python3 -m pip install matplotlib`); nothing else in the project
uses it.

## 3 Contents

The repository is arranged as below.

| path | contents |
|---|---|
| `xschem/` | leaf cells: pixel3t, test_mux, col_sink, bias_tree, ota2s, hv_tgate, hv_tgate_dummy, hv_switch, level_shifter, phase_driver |
| `spice/` | sc_core, channel and the sequencer's co-simulation wrapper |
| `rtl/` | column_sequencer and its d_cosim wrapper |
| `model/` | the real-number channel model, its read testbench, its typical parameters and the fine-linearity script |
| `benches/` | ngspice decks and the Tcl measurement scripts; `benches/model/` holds the model bench's block decks |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, the sequencer benches and the planted faults |
| `layout/` | the Magic script that draws sc_core |
| `flow/sequencer/` | the sequencer through the kit's stock OpenROAD flow |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | datasheet, design review record and design failures |

## 4 Verification

CI (`.ci/run`) installs what it needs, builds the netlists, the sampling core's layout and the
sequencer from source, runs the tcltest cases of every measurement script and then `signoff run`
on each configuration in `signoff/`. `signoff/sc_core.toml` checks the drawn core alone (DRC, LVS,
extraction and the transfer phase margin at every corner) with one planted fault, a Cf unit left
unconnected, which LVS must catch. `signoff/wenra.toml` simulates each bench at the four corners
with the extracted core in place, the offset bench over 30 fixed-seed mismatch samples, the model
bench, the sequencer's logic bench around the model, its reset test and flow, and four planted
faults. Cc landed on the NMOS cascode's drain instead of its source, in the schematic and the
layout alike, must fail the phase margin, and S_AZ released after S_REF must fail the logic bench.
The second-stage source built from one device is planted twice: the project row on the model's
OTA gain catches it (72.5 dB at slow_hot against 76 dB), and the DC gain row does not, because
72.5 dB is above its 66 dB; that entry is a listed miss in `signoff/pending`. signoff takes a
planted fault on a check such as a spec row, not on a goal, so the bound on the model's OTA gain
is a project row. The wall time of `.ci/run` on 8 cores was 1259 s (21 minutes, of which the
spec runs took 16.5 and the planted faults 4) on a clean clone with an empty HOME. Two earlier
runs, before the model bench's transients stepped at 100 ps, took 1649 s and 1969 s (Design
failures, section 7).

The output offset of the 30 samples has a mean of +0.16 mV and a sigma of 0.35 mV on the extracted
core; the offset bench drives the switches through the same phase drivers and level shifters as
the channel. The channel, offset, test-path, overrange and linearity decks reach their operating
point only through ngspice's transient fallback, which signoff notes; each starts with a priming
row, and the judged rows come after it.

Every block's shortest bench was run once outside CI at the four crossing corners (`make
crossings`, drawn core). Every block works there; the results are in the datasheet, section 9.
The headroom goal is missed at ff with 85 C and 1.08 V (-38.1 mV), which stays open after three
recorded attempts (Design failures, section 6).

The bench photodiode is the area part of the kit's dantenna junction plus a capacitor, 20 fF at
the reset level. The kit card's breakdown terms are left out because they leak up to 0.86 nA at
85 C and would act as a photocurrent during the read (Design failures, section 2.1).
