<!-- ----------------------------------------------------------------------------
     README.md    Wenra column readout channel
     ---------------------------------------------------------------------------- -->

# Wenra column readout channel

Wenra reads one pixel column of a high-frame-rate vision sensor on IHP SG13G2 and delivers a held
delta double sampling (DDS) output to a 1 pF ADC sampling capacitor. A 3T pixel of sg13_hv devices
at 3.3 V drives the column through its source follower, a composite hv NMOS sink biases the line,
and a unity-gain switched-capacitor stage on a two-stage Miller OTA (sg13_lv, 1.2 V) forms the
difference between the signal and reset levels. A test mux drives a replica follower with two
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
                                   col_sink (3 x hv NMOS)             two-stage Miller ──┘
 IREF 10 uA ─► bias_tree ─► VB_COL, VBN, VBN_C      column_sequencer ─► phase drivers ─► level shifters
```

## 1 Results

The table below gives each figure of the specification at the four corners. Every figure comes
from the schematic netlists (no layout is drawn yet), simulated in ngspice 45 by
`signoff run signoff/wenra.toml` as `make test` runs it, on 2026-12-22. Corners are typical (tt,
1.2 V and 3.3 V, 27 C), slow_cold (ss, 1.08 V and 2.97 V, -20 C), slow_hot (ss, 1.08 V and 2.97 V,
85 C) and fast_cold (ff, 1.32 V and 3.63 V, -20 C).

| figure | limit | typical | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| settling to 0.5 mV, ns | at most 60 | 37.2 | 40.6 | 52.7 | 30.2 | met |
| phase margin, transfer, deg | at least 60 | 77.9 | 84.0 | 85.4 | 71.5 | met |
| OTA DC gain over 0.3 to 0.8 V, dB | at least 66 | 56.2 | 53.7 | 50.5 | 59.6 | **open** |
| nonlinearity, % of 0.5 V | at most 0.1 | 0.0099 | 0.0042 | 0.0049 | 0.0092 | met |
| output offset sigma, mV (30 samples, typical) | at most 2 | 0.36 | | | | met |
| test-path gain match, % | at most 0.2 | 0.064 | 0.034 | 0.128 | 0.021 | met |
| power, mW | at most 0.9 (typical) | 0.696 | 0.615 | 0.620 | 0.777 | met |
| DDS gain, PD to output | 0.7 to 1.0 (typical) | 0.836 | 0.824 | 0.813 | 0.849 | met |
| DDS error against the column swing, mV | at most 10 | 1.49 | 1.43 | 2.36 | 1.07 | met |
| model agreement, mV | at most 2 | | | | | **not built** |
| sequencer bench failures | 0 | 0 | | | | met |
| sequencer reset, unknown outputs | 0 | 0 | | | | met |
| sequencer slack slow / fast, ns | at least 0 | 0.328 / 0.081 | | | | met |
| sequencer routing violations | 0 | 0 | | | | met |

The project's own goals are given below in the same form.

| goal | bound | typical | slow_cold | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|
| autozero loop phase margin, deg | at least 45 | 46.7 | 48.6 | 53.3 | 40.5 | **open** |
| dark read after a test row, mV from VREF_OUT | at most 10 | 1.51 | 1.38 | 2.07 | 1.15 | met |
| transfer loop crossover, MHz | record | 50.4 | 55.2 | 35.3 | 63.5 | |

The read below is the channel bench at typical from the same run (schematic). The photodiode is
exposed before the row, sampled in SHS (S_AZ opens at 345 ns), reset at 365 ns, and the transfer
from 425 ns carries the column's reset-signal difference onto the held output.

![Full-scale read at typical](doc/plots/channel_read.png)

The stretch rows are not met: settling reaches 52.7 ns at slow_hot against 40 ns, and the DC gain
is below 76 dB everywhere. Open items, with their best figures and reasons, are listed in
`signoff/pending`, which CI prints on every run.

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

CI (`.ci/run`) installs what it needs, builds the netlists and the sequencer from source, runs the
tcltest cases of every measurement script and then `signoff run` on `signoff/wenra.toml`. That run
simulates each bench at the four corners, the offset bench over 30 fixed-seed mismatch samples, the
sequencer's logic bench, reset test and flow, and two planted faults (a shorted Rz must fail the
phase margin, and S_AZ released after S_REF must fail the logic bench). Its wall time on 8 cores
was 606 s on a clean clone with an empty HOME (signoff itself took about 10 minutes of it).

The output offset of the 30 samples has a mean of +1.2 mV and a sigma of 0.36 mV; the offset bench
drives the switches through the same phase drivers and level shifters as the channel. The channel,
offset and test-path decks reach their operating point only through ngspice's transient fallback,
which signoff notes; each starts with a priming row, and the judged rows come after it.

Crossing corners were run once outside CI for three blocks: ota_loop at ss transistors with bcs
passives (pm_deg 75.5, pm_az_deg 44.9) and at ff transistors with wcs passives (80.6 and 42.5), and
the pixel and level shifter at ss with 1.08 V and 3.63 V, -20 C, and at ff with 1.08 V and 2.97 V,
85 C, where both worked. The other blocks have not been run at the crossings.

The bench photodiode is the area part of the kit's dantenna junction plus a capacitor, 20 fF at
the reset level. The kit card's breakdown terms are left out because they leak up to 0.86 nA at
85 C and would act as a photocurrent during the read (Design failures, section 2.1).
