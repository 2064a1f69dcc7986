.. ----------------------------------------------------------------------------
.. datasheet.rst    Wenra column readout channel datasheet
.. ----------------------------------------------------------------------------

=================================
Wenra column readout channel
=================================

1 Description
=============

Wenra reads one column of a 3T pixel array on IHP SG13G2 and holds a delta double sampling (DDS)
output for a 1 pF ADC sampling capacitor. Each row is read twice, at the signal level and after a
hard reset, and a unity-gain switched-capacitor stage with 500 fF input and feedback capacitors
forms the difference. The output falls from 0.8 V in the dark to 0.3 V at full scale. A replica
follower on the same column takes two tester-forced levels in place of the pixel, so the channel
gain can be measured without light.

The pixel, column sink, test mux and switches use sg13_hv devices at 3.3 V. The OTA is a
two-stage amplifier of sg13_lv devices at 1.2 V. Its first stage is a folded cascode: an NMOS
pair drains into PMOS sources and cascodes, and a wide-swing cascode mirror of composite NMOS
devices is its load. A PMOS common-source stage on a composite NMOS source follows. Cc goes into the
source of the output-side NMOS cascode (cascode compensation), and a second capacitor Cx joins it
while the OTA is autozeroed. The column sink, the OTA's first-stage load and its second-stage
current source are composite devices of three equal transistors in series. Replica legs in the
bias tree set the cascode gates, so that every source, cascode and mirror device keeps at least
60 mV above its pinch-off voltage at the four corners.

The sampling core (the OTA, Cin, Cf, Cx and the switches) is drawn in Magic and every figure of
the channel comes from its extracted netlist. The rest of the channel is simulated from its
schematics.

2 Pins
======

The channel subcircuit (spice/channel.spice) has the pins below.

=========== ====== ===================================================================
Pin         Dir    Function
=========== ====== ===================================================================
VDD         supply 1.2 V logic and OTA supply (1.08 V to 1.32 V)
VDDPIX      supply 3.3 V pixel, column and switch supply (2.97 V to 3.63 V)
VSS         supply ground
IREF        in     10 uA reference current, drawn out of the pin
VCM         in     OTA input common mode, 0.65 V
VREF_OUT    in     dark output level, 0.8 V
VRST        in     pixel reset level, 2.5 V
VTH         in     high test level, the typical photodiode reset level (2.52 V)
VTL         in     low test level, VTH - 0.6 V
CLK         in     200 MHz row clock
RST_N       in     asynchronous reset, active low
TEST_MODE   in     selects the replica and the test levels, sampled at row start
PD          inout  photodiode node of the pixel
OUT         out    held DDS output
HOLD        out    high while OUT is valid for the ADC
=========== ====== ===================================================================

3 Operation
===========

3.1 Row timing
--------------

A row is 50 clock cycles (250 ns). The sequencer moves at most one switch on each clock edge, in
the order below; edge k starts cycle k of the row.

==== ============================= ==========
Edge Change                        Phase
==== ============================= ==========
0    S_FB opens, HOLD low          SHS
1    previous row select off       SHS
2    LVL_HI off                    SHS
3    LVL_LO on (test rows)         SHS
4    row select on                 SHS
5    S_AZ closes                   SHS
6    S_REF closes                  SHS
16   S_AZ opens                    release
17   S_REF opens                   release
18   S_FB closes                   release
19   S_COL opens                   column off
20   pixel reset on                PRST
21   LVL_LO off                    PRST
22   LVL_HI on (test rows)         PRST
24   pixel reset off               SHR
32   S_COL closes                  XFER
46   HOLD high                     HOLD
==== ============================= ==========

The signal level is sampled when S_AZ opens at edge 16, and the reset level at the end of the
transfer. Cx is switched onto the compensation node with S_REF's phase, so it leaves the loop one
edge after the sampling instant, while the OTA input is already held. S_COL stays closed from edge 32 until edge 19 of the next row, so the held output is
not disturbed while HOLD is high.

3.2 Start-up and mode changes
-----------------------------

After RST_N rises the first row starts on the third rising clock edge. It is a priming row: the
pixel is selected and reset, and HOLD stays low. The first pixel row after a test row is also a
priming row. In test mode the pixel is not selected but is still reset every row, so it holds a
defined level when pixel mode returns.

4 Electrical characteristics
============================

The table below gives every row of the specification and every project goal at the four
corners. The first number is from the extracted sampling core with the other blocks as schematics
(`signoff run signoff/wenra.toml`, 2026-12-23); the second, where the drawn core enters the
bench, is from the same benches on the schematic alone (`signoff sim ... --schematic`). The S_AZ
dummy is sized for the drawn core, so the schematic reads 8 to 14 mV high in the dark. Model
agreement is not given, because the real-number model is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - settling to 0.5 mV, ns
     - at most 60
     - 38.7 / 36.9
     - 39.7 / 38.2
     - 47.9 / 46.0
     - 32.5 / 30.7
   * - phase margin, transfer, deg
     - at least 60
     - 69.0 / 72.6
     - 71.2 / 75.2
     - 73.0 / 76.9
     - 64.0 / 67.4
   * - OTA DC gain, 0.3 to 0.8 V, dB
     - at least 66
     - 83.9
     - 84.7
     - 80.0
     - 85.1
   * - nonlinearity, % of 0.5 V
     - at most 0.1
     - 0.0137 / 0.0112
     - 0.0058 / 0.0080
     - 0.0056 / 0.0073
     - 0.0179 / 0.0047
   * - offset sigma, mV, 30 samples
     - at most 2
     - 0.31 / 0.25
     -
     -
     -
   * - test-path gain match, %
     - at most 0.2
     - 0.021 / 0.075
     - 0.134 / 0.028
     - 0.190 / 0.166
     - 0.042 / 0.044
   * - power, mW
     - at most 0.9
     - 0.826 / 0.821
     -
     -
     -
   * - DDS gain, PD to output
     - 0.7 to 1.0
     - 0.832 / 0.820
     -
     -
     -
   * - DDS error, mV
     - at most 10
     - 3.67 / 10.51
     - 1.44 / 7.91
     - 2.74 / 8.11
     - 4.55 / 13.92
   * - autozero phase margin, deg (goal)
     - at least 45
     - 62.1 / 66.4
     - 66.2 / 70.5
     - 67.3 / 71.3
     - 54.3 / 59.4
   * - least margin to vdsat, mV (goal)
     - at least 60
     - 65.1
     - 62.9
     - 62.9
     - 67.2
   * - dark read after test row, mV (goal)
     - at most 10
     - 0.58 / 11.70
     - 1.09 / 9.18
     - 0.77 / 9.85
     - 1.20 / 14.71
   * - dark read after overrange, mV (goal)
     - at most 10
     - 4.85 / 15.88
     - 1.91 / 12.07
     - 9.76 / 18.50
     - 3.44 / 17.04
   * - reset feedthrough, mV (goal)
     - at most 30
     - 18.7
     - 17.4
     - 17.9
     - 19.9
   * - level shifter delay, ns (goal)
     - at most 2
     - 0.82
     - 1.13
     - 1.30
     - 0.58

The loop crossovers and the channel power at every corner are given below, from the first of
those runs.

=================================== ========= ========= ========= =========
Figure                              typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= =========
transfer loop crossover, MHz        46.2      46.5      35.0      59.9
autozero loop crossover, MHz        67.7      67.9      48.8      91.5
channel power, mW                   0.826     0.712     0.719     0.931
=================================== ========= ========= ========= =========

Power at fast_cold exceeds 0.9 mW; the specification holds power at the typical corner only.

4.1 Crossing corners
--------------------

Each block's shortest bench was run once at the crossings that the supply and temperature ranges
allow (`make crossings`, schematic netlists, before the core was drawn into the benches, with Cx
at 12 x 12 um and the S_AZ dummy at 7 um; both changed afterwards and the crossings were not run
again). The
offset figure is one run without mismatch. The crossings are ff at 85 C with 1.08 V and 2.97 V
(ff_hot_low), ss at -20 C with 1.08 V and 3.63 V (ss_cold_pixel_high), ss at 85 C with bcs
passives (ss_bcs) and ff at -20 C with wcs passives (ff_wcs).

=========================== ========== ================== ======== ======== ==============
Figure                      ff_hot_low ss_cold_pixel_high ss_bcs   ff_wcs   Limit or goal
=========================== ========== ================== ======== ======== ==============
OTA DC gain, dB             71.2       84.6               79.9     85.1     at least 66
least margin to vdsat, mV   -38.1      62.9               62.8     67.2     at least 60
transfer phase margin, deg  70.2       74.9               71.5     73.5     at least 60
autozero phase margin, deg  55.2       64.2               57.0     61.7     at least 45
nonlinearity, %             0.0099     0.0181             0.0129   0.0067   at most 0.1
offset, one run, mV         5.47       -3.65              5.43     0.28     (sigma judged)
gain match, %               0.127      0.022              0.136    0.049    at most 0.2
dark read after test, mV    6.06       3.51               6.13     0.23     at most 10
settling, ns                38.2       37.2               40.7     34.4     at most 60
DDS error, mV               3.66       4.29               3.90     0.74     at most 10
power, mW                   0.744      0.824              0.724    0.925    (typical only)
reset feedthrough, mV       21.1       16.3               17.9     19.9     at most 30
level shifter delay, ns     0.91       1.16               1.30     0.58     at most 2
=========================== ========== ================== ======== ======== ==============

Every block works at every crossing. The headroom goal is missed at ff_hot_low, where the PMOS
output-side cascode sits 38 mV and the NMOS diode-side cascode 17 mV short of pinch-off, because
the replica cascode legs are centred on the four sign-off corners. The gain there still meets the
66 dB row, and the case is listed as open.

5 Pixel
=======

The pixel has three sg13_hv devices: MRST (PMOS, 0.15/0.5 um), MSF (8/0.45 um) and MSEL
(24/0.6 um). Their gate area is 18.1 um2. With a contacted source and drain of about 0.7 um on each
side, their active area is about 63 um2, and with the 4 um2 bench junction a pixel of these
devices alone would need a pitch of at least 8.2 um before wiring. MSEL, sized for the column time
constant, takes three quarters of that. Area is reported only.

6 Layout of the sampling core
=============================

The sampling core is drawn by one Magic Tcl script (`make layout`) from the kit's device
generators. Its area is 21,753 um2. It passes the kit's KLayout DRC deck with zero errors and
matches its schematic in LVS (`signoff run signoff/sc_core.toml`, SIGNOFF PASS). Antenna and
density rules are not run. The matching drawn is listed below.

=============================== ===============================================================
Group                           Arrangement
=============================== ===============================================================
input pair                      A A B B B B A A, dummies at both row ends
PMOS folded sources             A B A B B A by drain pairs
NMOS composite mirror           each stack split into two half stacks, A B B A at every level
Cin and Cf                      2 x 4 units of 125 fF, A B B A over B A A B, ring of 16 dummies
cascodes, tail, second stage    side by side with end dummies, not interdigitated
switches                        S_AZ and its dummy nearest the array, the others in the same rows
=============================== ===============================================================

Extraction gives 64 fF of wiring on INN, 106 fF on OUT and 58 fF on the compensation node. INN
couples 9.0 fF to the Cin bottom plates and 7.2 fF to the Cf bottom plates, which moves Cin/Cf by
about 0.3%.


7 Production test of the gain
=============================

The gain is measured without light as follows.

1. Hold VTH at 2.52 V and VTL at 1.92 V.
2. Assert TEST_MODE before the start of a row and release it before the next row starts. The row
   reads the replica at VTL in SHS and at VTH after the reset, and holds OUT_test.
3. The next row primes the pixel. Read the row after it in the dark and take OUT_dark.
4. The channel gain is (OUT_dark - OUT_test) / (VTH - VTL). It matches the gain of a pixel read
   within 0.2% at every corner.

The follower gain moves by about 4% a volt of input level through body effect, so VTH must stay
within 50 mV of the photodiode's reset level. That level is VRST plus the reset feedthrough of
16 to 20 mV over the corners.

8 Conditions of use
===================

The hv devices are rated for 3.3 V between gate and source. At the 3.63 V corner the level
shifters and switches exceed that rating, and the figures at that corner are given on that
condition. VCM, VREF_OUT and VRST are held at their values over all corners. The channel draws
power only from VDD, VDDPIX and the references; the figures include all of them.

9 Open items
============

The real-number model and its agreement with the transistors, the split-length study, the noise
estimate and the ramp targets are not built. The headroom goal is missed at the fast, hot,
1.08 V crossing. The stretch row for settling (40 ns) is missed at slow_hot.
