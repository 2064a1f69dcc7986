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
on 2026-12-23), in which the sampling core is its extracted layout and the other blocks are their
schematics. The second number, where the layout touches the figure, comes from the same benches
with every block as schematic (`signoff sim signoff/wenra.toml channel ota_loop linearity offset
testpath overrange --schematic`). The DC gain, headroom, feedthrough and shifter figures come
from benches that hold no part of the drawn core, so they have one number. Note that signoff
labels every row of this configuration "on the schematic"; its run folders show the extracted
sc_core netlist in every bench that includes the core. Corners are typical (tt, 1.2 V and 3.3 V,
27 C), slow_cold (ss, 1.08 V and 2.97 V, -20 C), slow_hot (ss, 1.08 V and 2.97 V, 85 C) and
fast_cold (ff, 1.32 V and 3.63 V, -20 C).

| figure | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| settling to 0.5 mV, ns | at most 60 | 38.7 / 36.9 | 39.7 / 38.2 | 47.9 / 46.0 | 32.5 / 30.7 |
| phase margin, transfer, deg | at least 60 | 69.0 / 72.6 | 71.2 / 75.2 | 73.0 / 76.9 | 64.0 / 67.4 |
| OTA DC gain, 0.3 to 0.8 V, dB | at least 66 | 83.9 | 84.7 | 80.0 | 85.1 |
| nonlinearity, % of 0.5 V | at most 0.1 | 0.0137 / 0.0112 | 0.0058 / 0.0080 | 0.0056 / 0.0073 | 0.0179 / 0.0047 |
| offset sigma, mV, 30 samples | at most 2 | 0.31 / 0.25 | | | |
| test-path gain match, % | at most 0.2 | 0.021 / 0.075 | 0.134 / 0.028 | 0.190 / 0.166 | 0.042 / 0.044 |
| power, mW | at most 0.9 | 0.826 / 0.821 |  |  |  |
| DDS gain, PD to output | 0.7 to 1.0 | 0.832 / 0.820 |  |  |  |
| DDS error, mV | at most 10 | 3.67 / 10.51 | 1.44 / 7.91 | 2.74 / 8.11 | 4.55 / 13.92 |
| autozero phase margin, deg (goal) | at least 45 | 62.1 / 66.4 | 66.2 / 70.5 | 67.3 / 71.3 | 54.3 / 59.4 |
| least margin to vdsat, mV (goal) | at least 60 | 65.1 | 62.9 | 62.9 | 67.2 |
| dark read after test row, mV (goal) | at most 10 | 0.58 / 11.70 | 1.09 / 9.18 | 0.77 / 9.85 | 1.20 / 14.71 |
| dark read after overrange, mV (goal) | at most 10 | 4.85 / 15.88 | 1.91 / 12.07 | 9.76 / 18.50 | 3.44 / 17.04 |
| reset feedthrough, mV (goal) | at most 30 | 18.7 | 17.4 | 17.9 | 19.9 |
| level shifter delay, ns (goal) | at most 2 | 0.82 | 1.13 | 1.30 | 0.58 |

The S_AZ dummy is sized for the drawn core, where INN's wiring shifts the residue of S_AZ by about
-12 mV (Design failures, section 1.12). The schematic therefore reads 8 to 14 mV high in the dark
and misses the DDS error row and the dark-read goals; the rows are judged on the extracted core.
The sequencer rows are met as before (0 bench failures, 0 unknown outputs after reset, slack
0.328 ns slow and 0.081 ns fast, 0 routing violations). The real-number model is not built, so
model agreement is open. The settling stretch row of 40 ns is missed at slow_hot (47.9 ns); the
DC gain stretch row of 76 dB is met (80.0 dB at slow_hot).

The sampling core passes its own sign-off, `signoff run signoff/sc_core.toml`: zero DRC errors,
an LVS match, and a transfer phase margin of 69.0, 71.2, 73.0 and 64.0 degrees at the four corners
on the extracted netlist. Its area is 21,753 um2.

![Sampling core layout](doc/plots/sc_core_layout.png)

The read below is the channel bench at typical from the first cut, on the schematic of the plain
two-stage OTA; it is kept for the shape of the waveform. The photodiode is exposed before the row,
sampled in SHS (S_AZ opens at 345 ns), reset at 365 ns, and the transfer from 425 ns carries the
column's reset-signal difference onto the held output.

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
column run at slow_hot, `make sequencer` runs the logic bench and reset test alone, and
`make plots` redraws the figure above from the last channel run (it needs gnuplot). `make layout`
draws the sampling core in Magic into `build/layout/sc_core.gds`, and `make layout-plot` redraws
`doc/plots/sc_core_layout.png` from it in KLayout.

## 3 Contents

The repository is arranged as below.

| path | contents |
|---|---|
| `xschem/` | leaf cells: pixel3t, test_mux, col_sink, bias_tree, ota2s, hv_tgate, hv_tgate_dummy, hv_switch, level_shifter, phase_driver |
| `spice/` | sc_core, channel and the sequencer's co-simulation wrapper |
| `rtl/` | column_sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks and the Tcl measurement scripts |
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
with the extracted core in place, the offset bench over 30 fixed-seed mismatch samples, the
sequencer's logic bench, reset test and flow, and two planted faults: Cc landed on the NMOS
cascode's drain instead of its source, in the schematic and the layout alike, must fail the phase
margin, and S_AZ released after S_REF must fail the logic bench. Its wall time on 8 cores was
1116 s (about 19 minutes, of which `signoff run signoff/wenra.toml` took 17) on a clean clone
with an empty HOME.

The output offset of the 30 samples has a mean of +0.30 mV and a sigma of 0.31 mV on the extracted
core; the offset bench drives the switches through the same phase drivers and level shifters as
the channel. The channel, offset, test-path, overrange and linearity decks reach their operating
point only through ngspice's transient fallback, which signoff notes; each starts with a priming
row, and the judged rows come after it.

Every block's shortest bench was run once outside CI at the four crossing corners (`make
crossings`, schematic netlists). Every block works there; the results are in the datasheet,
section 4.1. The headroom goal is missed at ff with 85 C and 1.08 V, which is listed as open.

The bench photodiode is the area part of the kit's dantenna junction plus a capacitor, 20 fF at
the reset level. The kit card's breakdown terms are left out because they leak up to 0.86 nA at
85 C and would act as a photocurrent during the read (Design failures, section 2.1).
