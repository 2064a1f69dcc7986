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
SystemVerilog sequencer generates the switch phases of a 250 ns row from a 200 MHz clock. GAIN_2X
selects a gain of two for low light: half of Cf and half of the OTA's compensation capacitor
are switched out, and the same 0.5 V output swing then takes 0.25 V at the column.

The output falls from 0.8 V (dark) to 0.3 V (full scale), and

    Vout = VREF_OUT - (Cin/Cf) * (Vcol,rst - Vcol,sig)

with Vcol,sig taken when S_AZ opens and Vcol,rst at the end of the transfer, and Cin/Cf equal to
one (1x) or two (2x). The column sink and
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
corner. The first column is the clean-clone CI run at commit aab87db (2026-12-24), in which the
sampling core, the pixel, the test mux and the column sink are their extracted layouts and the
other blocks are schematics. The second is the same run at commit fa0b1c1, before S_AZ became a
1.2 V gate, half of Cc was switched and HOLD moved to edge 49. `make schematic` was not rerun on
this design. Corners are typical (tt, 1.2 V and 3.3 V, 27 C), slow_cold (ss, 1.08 V and 2.97 V,
-20 C), slow_hot (ss, 1.08 V and 2.97 V, 85 C) and fast_cold (ff, 1.32 V and 3.63 V, -20 C).

| figure | limit | drawn, worst | drawn, worst, at fa0b1c1 |
|---|---|---|---|
| settling to 0.5 mV, ns | at most 60 | 49.5 (slow_hot) | 49.2 (slow_hot) |
| phase margin, transfer, deg | at least 60 | 71.8 (fast_cold) | 72.4 (fast_cold) |
| phase margin, 16 mismatch samples at fast_cold, deg (project row) | at least 60 | 70.3 | 71.4 |
| OTA DC gain, 0.3 to 0.8 V, dB | at least 66 | 80.8 (slow_hot, OTA schematic) | 80.8 |
| nonlinearity, % of 0.5 V | at most 0.1 | 0.0082 (fast_cold) | 0.0128 (fast_cold) |
| offset sigma, mV, 30 samples | at most 2 | 0.21 | 0.38 |
| test-path gain match, two-point, % | at most 0.2 | 0.015 (fast_cold) | 0.026 (fast_cold) |
| test-path gain match, 8 mismatch samples at fast_cold, % (project row) | at most 0.2 | 0.145 | 0.205, open |
| power at typical, mW | at most 0.9 | 0.853 | 0.859 |
| DDS gain at typical, PD to output | 0.7 to 1.0 | 0.840 | 0.843 |
| DDS error, mV | at most 10 | 0.27 (fast_cold) | 2.28 (fast_cold) |
| model agreement, mV | at most 2 | 0.65 (slow_hot) | 0.70 (slow_hot) |
| OTA gain of the model, dB (project row) | at least 76 | 80.8 | 80.8 |
| start-up distance 3 us after the supplies, mV (project row) | at most 1 | 0.048 | 0.0009 |
| sequencer power at typical, once for the array, mW (project row) | at most 0.35 | 0.313 | 0.313 |
| OUT's move in the 2 ns after HOLD falls, mV (project row, new) | at most 0.25 | 0.0013 (slow_hot) | not measured |
| 2x OUT's move in the 2 ns after HOLD falls, mV (project row, new) | at most 0.25 | 0.0014 (slow_hot) | 22.6 at typical (old sequencer) |
| 2x settling of a 0.5 V output step, ns (project row) | at most 60 | 48.5 (slow_hot) | 56.0 (slow_hot) |
| 2x gain against twice the 1x gain, % (project row) | at most 0.5 | 0.237 (typical) | 0.378 (slow_cold) |
| 2x nonlinearity, % of 0.5 V (project row) | at most 0.1 | 0.026 (typical) | 0.071 (slow_cold) |
| 2x transfer phase margin, deg (project row) | at least 60 | 68.0 (fast_cold) | 75.9 (fast_cold) |
| 2x autozero phase margin, deg (project row) | at least 45 | 47.1 (fast_cold) | 47.9 (fast_cold) |
| 2x DDS error, mV (project row) | at most 10 | 0.82 (fast_cold) | 6.29 (typical) |
| 2x test-path gain match, % (project row) | at most 0.2 | 0.131 (fast_cold) | 0.104 (slow_cold) |
| 2x model agreement, mV (project row) | at most 2 | 1.13 (slow_hot) | 1.16 (slow_cold) |
| transfer phase margin, deg (goal) | at least 65 | 71.8 | 72.4 |
| autozero phase margin, deg (goal) | at least 45 | 48.1 (fast_cold) | 48.9 (fast_cold) |
| least margin to vdsat, mV (goal) | at least 60 | 64.2 (OTA schematic) | 64.2 |
| lag after test rows, mV (goal, now a difference of dark reads) | at most 10 | 0.044 (slow_hot) | 2.50 against VREF_OUT |
| lag after overrange, mV (goal, now a difference of dark reads) | at most 5 | 1.59 (slow_hot) | 2.49 against VREF_OUT |
| lag after a full-scale row, mV (goal, new) | at most 5 | 0.12 (slow_hot) | not measured |
| 2x lag after overrange, mV (goal, new) | at most 5 | 3.71 (slow_hot) | not measured |
| 2x lag after a half-scale row, mV (goal, new) | at most 5 | 0.15 (fast_cold) | not measured |
| reset feedthrough, mV (goal) | at most 30 | 19.1 (fast_cold) | 19.1 (fast_cold) |
| level shifter delay, ns (goal) | at most 2 | 1.30 (shifter schematic) | 1.30 |
| settling, ns (goal and stretch row) | at most 40 | 49.5 (slow_hot), open | 49.2 (slow_hot), open |

The sequencer rows are met (0 bench failures, 0 unknown outputs after reset, slack 0.188 ns slow
and 0.065 ns fast, 0 routing violations). The settling goal of 40 ns stays open at slow_hot,
where the column's floating-gate follower sets the tail (Design failures, section 8).

S_AZ, the one switch on INN, is now a 1.2 V transmission gate driven from its phase driver, so the
charge that it leaves on INN follows VDD and not VDDPIX (Design failures, section 12). Half of Cc
is switched out for the 2x transfer, the most that keeps 65 deg of 2x transfer margin (68.0 deg
at fast_cold), and the 2x settling fell from 56.0 to 48.5 ns. HOLD falls at edge 49, one cycle
before the next row's first switch, and the ADC must open its sampling switch within that cycle.
The linearity and offset benches drive the gain lines as the sequencer does, and every lag
figure is the difference of two dark reads in one deck. One S_AZ dummy serves both gains: the
one-run 1x offset is -0.55 to +0.02 mV and the 2x DDS error at most 0.82 mV at the four corners.
The crossings, the ramps and the test sequence were not rerun on this design and stand in
`signoff/pending`.

Every drawn block passes its own sign-off in the same run: zero DRC errors, an LVS match, a LEF
abstract and a row on the block alone. The planted layout faults, a Cf unit left open in the core
and the replica's row select left open in the test mux, are caught by LVS. The sampling core is
11,564 um2 (goal at most 12,000).

![Sampling core layout](doc/plots/sc_core_layout.png)

The layout plot above is `make layout-plot` at commit fa0b1c1. The read below is the channel bench
at typical from the sign-off run at commit 2cab547, before the gain switches, drawn by
doc/plots/channel_read.py from that run's folder; it was not redrawn for this design. The photodiode is exposed before the row, sampled in SHS (S_AZ opens at 345 ns),
reset at 365 ns, and the transfer from 425 ns carries the column's reset-signal difference onto
the held output.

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
draws the sampling core, the pixel, the test mux and the column sink in Magic into `build/layout/`,
each with its GDS and LEF abstract, and `make layout-plot` redraws `doc/plots/sc_core_layout.png`
from the core in KLayout. The targets below run outside CI and record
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
| `make schematic` | the short benches with every drawn block simulated from its schematic |
| `make plot-runs`, `make plots` | the runs behind the datasheet's plots, and the plots from them |

`make plots` needs matplotlib (`python3 -m pip install matplotlib`); nothing else in the project
uses it.

## 3 Contents

The repository is arranged as below.

| path | contents |
|---|---|
| `xschem/` | leaf cells: pixel3t, test_mux, col_sink, bias_tree, ota2s, hv_tgate, lv_tgate, lv_tgate_dummy, hv_switch, level_shifter, phase_driver |
| `spice/` | sc_core, channel and the sequencer's co-simulation wrapper |
| `rtl/` | column_sequencer and its d_cosim wrapper |
| `model/` | the real-number channel model, its read testbench, its typical parameters and the fine-linearity script |
| `benches/` | ngspice decks and the Tcl measurement scripts; `benches/model/` holds the model bench's block decks |
| `tests/` | tcltest cases, their inputs in `tests/cases/`, the sequencer benches and the planted faults |
| `layout/` | one Magic script a drawn block (sc_core, pixel3t, test_mux, col_sink) and their shared painting procedures |
| `flow/sequencer/` | the sequencer through the kit's stock OpenROAD flow |
| `signoff/` | the channel's configuration, one for each drawn block, the locked limits and the open items |
| `doc/` | datasheet, design review record and design failures |

## 4 Verification

CI (`.ci/run`) installs what it needs, builds the netlists, the four drawn blocks' layouts and the
sequencer from source, runs the tcltest cases of every measurement script and then `signoff run`
on each configuration in `signoff/`. `signoff/sc_core.toml`, `signoff/pixel3t.toml`,
`signoff/test_mux.toml` and `signoff/col_sink.toml` each check one drawn block alone (DRC, LVS,
LEF, extraction and one row at every corner), and run on one core each beside the channel's
sign-off. The core's configuration also reads INN's couplings from its extracted netlist and holds
the area and OUT-to-INN goals. `signoff/wenra.toml` simulates each bench at the four corners with
the drawn blocks extracted, the offset bench over 30 fixed-seed mismatch samples, the model bench,
the start-up bench, the sequencer's logic bench around the model, its reset test and its flow, the
2x benches (channel_2x, linearity_2x, ota_loop_2x and testpath_2x) and five planted faults.

The planted faults are listed below.

| fault | check that must fail |
|---|---|
| Cc's fixed part on the NMOS cascode's drain instead of its source, schematic and layout | phase margin row (59.7 deg at fast_cold) |
| a switched Cf unit of the core left on CFP in 2x, schematic and layout | 2x transfer margin row (53.6 deg at fast_cold; the gain is 4/3) |
| a fixed Cf unit of the core left without its vias to CFP | LVS of sc_core |
| the replica's row select left with its gate open | LVS of test_mux |
| S_AZ released after S_REF in the sequencer | sequencer bench row |
| second-stage source built from one device | project row on the model's OTA gain (73.4 dB at slow_hot against 76 dB) |
| the same patch | DC gain row, a listed miss: 73.4 dB is above its 66 dB |

signoff takes a planted fault on a check such as a spec row, not on a goal, so the bound on the
model's OTA gain is a project row. Project rows also hold margins under mismatch and the model's
inputs. The transfer margin is held over 16 fixed-seed samples at fast_cold and the two-point
test-path match over 8 samples at fast_cold, the corner where it is thinnest. The distance of the
model bench's fresh parameters from the committed `model/typical.params` is held at typical, so
that a stale parameter file fails CI. The start-up row holds every bias node within 1 mV of its
operating point 3 us after the supplies settle, at slow_cold and fast_cold, and the sequencer's
power at typical is held at 0.35 mW. The sequencer's bench checks the parked reset state, the
phase rules, that Cx closes on S_AZ's edge and is out before S_FB closes, and the gain lines: g2
moves only at edge 0, ccx only at edges 0, 1 and 31 and never with S_AZ closed, no switch moves
while HOLD is high or on the edge after it falls, and the first row after a change of GAIN_2X is
an ordinary read checked against the model.

In reset the sequencer parks the stage with S_AZ, S_REF and Cx closed, the pixel in reset and the
replica gate on VTH, so every channel deck finds its operating point by gmin or source stepping
rather than ngspice's transient fallback. The offset, linearity, overrange and test-path benches
read settled values only and step at 100 ps; each figure was checked once against the 20 ps step
(Design failures, section 2.13). The channel bench steps at 20 ps for its settling figure.

The run behind section 1 is a clean-clone `.ci/run` with an empty HOME at commit aab87db on
8 cores. It took 2041 s: 1782 s in the channel's spec stage and 187 s on its five planted faults,
the four block sign-offs inside that time. It ended in SIGNOFF PASS for sc_core, pixel3t,
test_mux and col_sink, and SIGNOFF OPEN for wenra, open only on the items of `signoff/pending`,
with 137 cases passed. An earlier clean-clone run at commit 003884a gave the same figures; its
sign-off failed on items mended in aab87db (figures under a millivolt that signoff took for a
missing prefix, a stale `model/typical.params`, and a pending row on the test-path samples that
the design now meets).

That is still over the 30 minutes that the project allows CI. The switched-unit fault now fails
the 2x transfer margin on its AC bench instead of the long linearity bench, so the channel's run
takes one job a core and the faults take about three minutes (Design failures, section 12.4). The
spec stage holds about 13,600 core-seconds: the test-path bench, now eight rows so that its lag
is the difference of two dark reads, runs 12 times (four corners and eight mismatch samples) for
about 3,600, the 30 offset samples about 1,650 and the model bench about 1,300. A shorter deck for
the test-path match's mismatch samples is the next step.

Every block's shortest bench and the overrange bench were run once outside CI at the four
crossing corners (`make crossings`, commit 2cab547, drawn blocks before the gain switches; the
level shifter at commit dafa409), and were not rerun on this design. The transfer margin is 73.5 to 78.1 degrees, the autozero margin 55.0 to 65.1 degrees,
settling 32.9 to 41.1 ns and F1's least level 0.68 to 0.95 V there. Two goals are missed and stay
open: headroom at ff with 85 C and 1.08 V (-27.8 mV, gain 76.5 dB; Design failures, section 6),
and the dark read after overrange at ss with -20 C and 3.63 V (7.94 mV against 5 mV), where the
S_AZ residue follows VDDPIX (Design failures, section 1.20).

The bench photodiode is the area part of the kit's dantenna junction plus a capacitor, 20 fF at
the reset level. The kit card's breakdown terms are left out because they leak up to 0.86 nA at
85 C and would act as a photocurrent during the read (Design failures, section 2.1).
