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

The table below gives each figure of the specification and each project row and goal at its worst
corner. It comes from `signoff run signoff/wenra.toml` in the working tree, 2026-12-23, commit
dafa409, in which the sampling core is its extracted layout and the other blocks are their
schematics. The offset sigma comes from the offset bench's 30 samples at the next commit, because
one sample of that run failed its operating point before the offset bench parked LVL_HI. Corners
are typical (tt, 1.2 V and 3.3 V, 27 C), slow_cold (ss, 1.08 V and 2.97 V, -20 C), slow_hot (ss,
1.08 V and 2.97 V, 85 C) and fast_cold (ff, 1.32 V and 3.63 V, -20 C).

| figure | limit | worst over the corners |
|---|---|---|
| settling to 0.5 mV, ns | at most 60 | 48.3 (slow_hot) |
| phase margin, transfer, deg | at least 60 | 67.4 (fast_cold) |
| phase margin, 16 mismatch samples at fast_cold, deg (project row) | at least 60 | 65.9 |
| OTA DC gain, 0.3 to 0.8 V, dB | at least 66 | 80.8 (slow_hot) |
| nonlinearity, % of 0.5 V | at most 0.1 | 0.0166 (fast_cold) |
| offset sigma, mV, 30 samples | at most 2 | 0.32 |
| test-path gain match, two-point, % | at most 0.2 | 0.064 (fast_cold) |
| test-path gain match, 8 mismatch samples at fast_cold, % (project row) | at most 0.2 | 0.206, open |
| power at typical, mW | at most 0.9 | 0.849 |
| DDS gain at typical, PD to output | 0.7 to 1.0 | 0.833 |
| DDS error, mV | at most 10 | 5.71 (fast_cold) |
| model agreement, mV | at most 2 | 0.84 (slow_hot) |
| OTA gain of the model, dB (project row) | at least 76 | 80.8 |
| model parameters against model/typical.params, tolerances (project row) | at most 1 | 0.0000004 |
| start-up, distance from the operating point 3 us after the supplies, mV (project row) | at most 1 | 0.00005 |
| sequencer power at typical, once for the array, mW (project row) | at most 0.35 | 0.298 |
| transfer phase margin, deg (goal) | at least 65 | 67.4 |
| test-path gain match, % (goal) | at most 0.15 | 0.064 |
| autozero phase margin, deg (goal) | at least 45 | 49.6 |
| least margin to vdsat, mV (goal) | at least 60 | 64.2 |
| dark read after test rows, mV (goal) | at most 10 | 1.42 |
| dark read after overrange, mV (goal) | at most 5 | 2.28 |
| reset feedthrough, mV (goal) | at most 30 | 20.4 |
| level shifter delay, ns (goal) | at most 2 | 1.30 |
| settling, ns (goal and stretch row) | at most 40 | 48.3 (slow_hot), open |

The sequencer rows are met (0 bench failures, 0 unknown outputs after reset, slack 0.250 ns slow
and 0.063 ns fast, 0 routing violations). Two items stay open. The test-path match over 8 mismatch
samples at fast_cold, its thinnest corner on the two-point figure, reads 0.206% in one sample,
while the other corners' samples stay within 0.152% (Design failures, section 1.18). The settling
goal of 40 ns is missed at slow_hot, where the column's floating-gate follower sets the tail
(Design failures, section 8).

In reset the sequencer now parks the stage with S_AZ, S_REF and Cx closed, the pixel in reset and
the replica gate on VTH, so that every channel deck starts from a true operating point. The test
gain is a two-point slope of the test path alone, read from a zero row (VTL = VTH) and a span row
(VTL = VTH - 0.6 V). The row selects are 24 um in six fingers and the followers 8 um in two, as
they will be drawn. The sequencer takes the clock of its switch controls through a clock gate,
which brings its power at typical from 0.412 to 0.298 mW with the logic bench's activity. The
channel bench prints F1's least level in the transfer, 0.69 V at slow_hot.

The S_AZ dummy is sized for the drawn core, where INN's wiring shifts the residue of S_AZ by about
-12 mV (Design failures, section 1.12), so the schematic reads high in the dark. The rows are
judged on the extracted core.

The real-number model of the channel (`model/channel_model.sv`) takes its parameters from block
runs that its bench makes at each corner, and gives the held output of a full-scale read within
0.42, 0.80, 0.84 and 0.01 mV of the transistors at the four corners. The sequencer's
self-checking bench drives it and checks the held output of every judged row. The datasheet gives
the model's parameters, the pixel ramps, the tester's sequence, the split-length study and the
noise estimate (0.92 to 1.08 mV rms, an estimate from .noise plus kT/C).

The sampling core passes its own sign-off, `signoff run signoff/sc_core.toml`: zero DRC errors,
an LVS match, and a transfer phase margin of 72.5, 74.9, 76.6 and 67.4 degrees at the four corners
on the extracted netlist (`signoff run signoff/sc_core.toml`, commit dafa409). Its area is
22,283 um2. The layout plot below was redrawn from the same layout (`make layout-plot`).

![Sampling core layout](doc/plots/sc_core_layout.png)

The read below is the channel bench at typical from an earlier sign-off run on the drawn core, and
was not redrawn for this design. The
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
| `make power` | the static power of the bias tree, OTA and sink at the four corners |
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
bench, the start-up bench, the sequencer's logic bench around the model, its reset test and its
flow, and four planted faults.

The planted faults are listed below.

| fault | check that must fail |
|---|---|
| Cc on the NMOS cascode's drain instead of its source, schematic and layout | phase margin row |
| S_AZ released after S_REF in the sequencer | sequencer bench row |
| second-stage source built from one device | project row on the model's OTA gain (72.5 dB at slow_hot against 76 dB) |
| the same patch | DC gain row, a listed miss: 72.5 dB is above its 66 dB |

signoff takes a planted fault on a check such as a spec row, not on a goal, so the bound on the
model's OTA gain is a project row. Project rows also hold margins under mismatch and the model's
inputs. The transfer margin is held over 16 fixed-seed samples at fast_cold and the two-point
test-path match over 8 samples at fast_cold, the corner where it is thinnest. The distance of the
model bench's fresh parameters from the committed `model/typical.params` is held at typical, so
that a stale parameter file fails CI. The start-up row holds every bias node within 1 mV of its
operating point 3 us after the supplies settle, at slow_cold and fast_cold, and the sequencer's
power at typical is held at 0.35 mW. The sequencer's bench checks the parked reset state, the
phase rules, and that Cx closes on S_AZ's edge and is out before S_FB closes.

In reset the sequencer parks the stage with S_AZ, S_REF and Cx closed, the pixel in reset and the
replica gate on VTH, so every channel deck finds its operating point by gmin or source stepping
rather than ngspice's transient fallback. The offset, linearity, overrange and test-path benches
read settled values only and step at 100 ps; each figure was checked once against the 20 ps step
(Design failures, section 2.13). The channel bench steps at 20 ps for its settling figure.

The sign-off run behind section 1 (working tree, commit dafa409) spent 1432 s in its spec stage
and 418 s on the planted faults, while the crossing benches ran beside it on the same 8 cores. Its
verdict was SIGNOFF FAIL on two items: the test-path sample row at fast_cold, now listed as open,
and one offset sample without an operating point, which the next commit mends. The clean-clone
`.ci/run` on a clean clone with an empty HOME (commit f47a341) took 1623 s on 8 cores, with the
spec stage at 1214 s and the planted faults at 331 s. It ended in SIGNOFF PASS for sc_core and
SIGNOFF OPEN for wenra, open only on the items of `signoff/pending`, and no deck fell back to the
transient operating point. That is over the 25 minutes aimed at: the test-path bench gained two
rows, and its 8 mismatch samples at fast_cold are the largest single part.

Every block's shortest bench was run once outside CI at the four crossing corners
(`benches/crossings.toml`, commit dafa409, the channel at commit 6ce6d55). The transfer margin is
69.9 to 74.7 degrees, the autozero margin 53.2 to 63.4 degrees, settling 33.8 to 42.1 ns and F1's
least level 0.68 to 0.95 V there. The headroom goal is missed at ff with 85 C and 1.08 V
(-27.8 mV, gain 76.5 dB), which stays open (Design failures, section 6).

The bench photodiode is the area part of the kit's dantenna junction plus a capacitor, 20 fF at
the reset level. The kit card's breakdown terms are left out because they leak up to 0.86 nA at
85 C and would act as a photocurrent during the read (Design failures, section 2.1).
