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
forms the difference. The output falls from 0.8 V in the dark to 0.3 V at full scale. GAIN_2X
selects a gain of two for low light, in which two of the four Cf units sit on VREF_OUT and the
same output swing takes half the column swing (section 3.3). A replica follower on the same
column takes two tester-forced levels in place of the pixel, so the channel gain can be measured
without light, in either gain.

The pixel, column sink, test mux and switches use sg13_hv devices at 3.3 V. The OTA is a
two-stage amplifier of sg13_lv devices at 1.2 V. Its first stage is a folded cascode: an NMOS
pair drains into PMOS sources and cascodes, and a wide-swing cascode mirror of composite NMOS
devices is its load. A PMOS common-source stage on a composite NMOS source follows. Cc goes into the
source of the output-side NMOS cascode (cascode compensation), and a second capacitor Cx joins it
while the OTA is autozeroed. Half of Cc is switched out for the 2x transfer. The column sink, the OTA's first-stage load and its second-stage
current source are composite devices of three equal transistors in series. Replica legs in the
bias tree set the cascode gates, so that every source, cascode and mirror device keeps at least
60 mV above its pinch-off voltage at the four corners, and 1 pF holds the NMOS cascode gate VCN
against noise and the output's swing.

The sampling core (the OTA, Cin, Cf, Cx, Ccx and the switches), the pixel, the test mux and the
column sink are drawn in Magic (section 11), and every figure of the channel comes from their
extracted netlists. The bias tree, the phase drivers and the level shifters are simulated from
their schematics. A real-number SystemVerilog model of the channel (section 6) takes its
parameters from block runs at each corner and gives the held output within 0.70 mV of the
transistors in 1x and within 1.16 mV in 2x.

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
GAIN_2X     in     selects the gain of two, sampled at row start
PD          inout  photodiode node of the pixel
OUT         out    held DDS output
HOLD        out    high while OUT is valid for the ADC. The ADC's 1 pF sampling capacitor
                   must stay on OUT for the whole row (section 3.1).
=========== ====== ===================================================================

3 Operation
===========

3.1 Row timing
--------------

A row is 50 clock cycles (250 ns). The sequencer moves at most one switch on each clock edge, in
the order below, except Cx, which moves with S_AZ and S_REF, and the two gain lines, which move
with S_FB's break and at edge 1. Edge k starts cycle k of the row.

==== ============================= ==========
Edge Change                        Phase
==== ============================= ==========
0    S_FB opens                    SHS
0    C units to the row's gain     SHS
0    Cc's switched part off CMP    SHS
1    previous row select off       SHS
1    Cc's switched part on CMP     SHS
2    LVL_HI off                    SHS
3    LVL_LO on (test rows)         SHS
4    row select on                 SHS
5    S_AZ and Cx close             SHS
6    S_REF closes                  SHS
16   S_AZ opens                    release
17   S_REF and Cx open             release
18   S_FB closes                   release
19   S_COL opens                   column off
20   pixel reset on                PRST
21   LVL_LO off                    PRST
22   LVL_HI on (test rows)         PRST
26   pixel reset off               SHR
31   Cc's switched part off (2x)   SHR
32   S_COL closes                  XFER
46   HOLD high                     HOLD
49   HOLD low                      HOLD
==== ============================= ==========

The signal level is sampled when S_AZ opens at edge 16, and the reset level at the end of the
transfer. Cx joins the compensation node on S_AZ's edge, so the autozero loop never runs on Cc
alone, and leaves it on S_REF's edge, one edge after the sampling instant, while the OTA input is
already held. In a 2x row Cc's switched part leaves the compensation node at edge 31, one edge
before S_COL closes, so the transfer runs on half of Cc. The pixel reset lasts six cycles, so that
the column has climbed back from an overranged read before the photodiode floats. S_COL stays
closed from edge 32 until edge 19 of the next row, so the held output is not disturbed while HOLD
is high.

HOLD falls at edge 49, one clock cycle before edge 0 of the next row, where S_FB opens and Cc's
switched part moves. The ADC must open its sampling switch within that cycle, between HOLD's fall
and 5 ns after it. The ADC's 1 pF sampling capacitor must stay on OUT for the whole row. A
capacitor that joins OUT only while HOLD is high is not settled when HOLD falls, and that read
fails. OUT moves by at most 0.25 mV in the first 2 ns after HOLD falls (project rows
hold_window and hold_window_2x, section 4).

3.2 Start-up and mode changes
-----------------------------

While RST_N is low the sequencer parks the stage as in SHS: S_AZ, S_REF and Cx are closed, S_FB
and S_COL are open, the pixel is held in reset, the replica gate is on VTH and neither follower is
selected. INN, the Cf plate, the photodiode and the replica gate are then on driven nodes, so the
channel has a defined operating point at power-up. The start is defined when VDD rises with or
before VDDPIX and RST_N stays low until both supplies have settled: each level shifter then takes
the state of its phase driver as VDDPIX rises. While VDD is low and VDDPIX is up the shifters
settle at random, and that order is not simulated; the start-up row ramps both supplies together.
After RST_N rises the first row starts on the
third rising clock edge. RST opens on that edge, one edge before S_COL closes, and LVL_HI opens at
edge 2 as in every row. It is a priming row: the pixel is selected and reset, and
HOLD stays low. The first pixel row after a test row is also a
priming row. In test mode the pixel is not selected but is still reset every row, so it holds a
defined level when pixel mode returns.

3.3 Gain of two
---------------

GAIN_2X passes a two-flop synchroniser beside TEST_MODE's and is taken at each row's edge 0. A
change made at least two clock cycles before a row starts applies to that whole row. Two of
the four Cf units are switched: in a 2x row their bottom plates sit on VREF_OUT through their own
gate for the whole row, so their charge is the same at every S_AZ break and they only load INN.
Cf falls to two units and the gain from the column to the output doubles. With the feedback
factor halved, half of Cc leaves the compensation node at edge 31 of a 2x row, while the
transfer loop is closed, and a second gate shorts it while it is out. It returns at edge 1 of the
next row, before S_AZ closes, so the autozero loop is the same in both gains. Its return kicks the
compensation node and leaves a few millivolts on the next read, so every row but the first after
reset takes it out at edge 0 and returns it at edge 1, and a row after a 1x row sees the same
kick as a row after a 2x row. SHS does not undo all of it: where the C units move at edge 0, the
first 2x row after a 1x row held 0.95 mV apart from the next 2x row at fast_cold, on the design
with a third of Cc switched and the hv S_AZ gate (Design failures, section 11.7), which was not
rerun on this design. HOLD rises in the first row after a change of GAIN_2X as in any other row. TEST_MODE and GAIN_2X may change together.

The full-scale read in 2x is a column swing of 0.25 V for the same 0.5 V output swing.

4 Electrical characteristics
============================

The table below gives every row of the specification and every project goal at the four
corners. The first figure of each cell comes from the drawn blocks (the sampling core, the pixel,
the test mux and the column sink extracted, the other blocks as schematics, from the clean-clone
CI run at commit fa0b1c1, 2026-12-24). The figure in brackets comes from the schematics of every
block (`make schematic` on the same design), where a drawn block is in the bench; a cell without
one has no drawn block in its bench or was not run on the schematics. The one-run offsets come
from `signoff sim signoff/wenra.toml offset --samples 0` on the same design. Model agreement
compares the model with a read of the drawn core (section 6). The rows of the gain of two are in
section 4.4.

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
     - 37.6 (35.7)
     - 38.8 (36.9)
     - 49.2 (46.7)
     - 29.2 (27.7)
   * - phase margin, transfer, deg
     - at least 60
     - 76.6 (76.6)
     - 78.7 (79.3)
     - 79.9 (80.7)
     - 72.4 (71.5)
   * - OTA DC gain, 0.3 to 0.8 V, dB
     - at least 66
     - 84.4
     - 85.3
     - 80.8
     - 85.5
   * - nonlinearity, % of 0.5 V
     - at most 0.1
     - 0.0019 (0.0138)
     - 0.0106 (0.0143)
     - 0.0061 (0.0098)
     - 0.0128 (0.0107)
   * - offset sigma, mV, 30 samples
     - at most 2
     - 0.38
     -
     -
     -
   * - offset, one run, mV (record)
     -
     - -1.52 (+3.96)
     - -1.56 (+3.64)
     - -0.73 (+4.45)
     - -2.36 (+3.75)
   * - test-path gain match, %
     - at most 0.2
     - 0.0043 (0.0090)
     - 0.0048 (0.0114)
     - 0.0060 (0.0056)
     - 0.0255 (0.0174)
   * - power, mW
     - at most 0.9
     - 0.859 (0.851)
     -
     -
     -
   * - DDS gain, PD to output
     - 0.7 to 1.0
     - 0.843 (0.836)
     -
     -
     -
   * - DDS error, mV
     - at most 10
     - 1.79 (2.27)
     - 1.77 (1.86)
     - 1.02 (2.45)
     - 2.28 (2.42)
   * - model agreement, mV
     - at most 2
     - 0.20
     - 0.60
     - 0.70
     - 0.12
   * - OTA gain of the model, dB (project row)
     - at least 76
     - 84.4
     - 85.3
     - 80.8
     - 85.5
   * - autozero phase margin, deg (goal)
     - at least 45
     - 60.2 (66.5)
     - 64.1 (70.7)
     - 68.5 (72.9)
     - 48.9 (57.3)
   * - least margin to vdsat, mV (goal)
     - at least 60
     - 65.1
     - 64.2
     - 64.7
     - 66.0
   * - dark read after test rows, mV (goal)
     - at most 10
     - 1.79 (3.62)
     - 1.65 (3.46)
     - 0.98 (4.05)
     - 2.50 (3.46)
   * - dark read after overrange, mV (goal)
     - at most 5
     - 1.59 (4.11)
     - 1.25 (3.59)
     - 0.16 (5.53)
     - 2.49 (3.61)
   * - reset feedthrough, mV (goal)
     - at most 30
     - 18.0 (19.2)
     - 16.7 (17.8)
     - 17.1 (18.4)
     - 19.1 (20.4)
   * - level shifter delay, ns (goal)
     - at most 2
     - 0.82
     - 1.13
     - 1.30
     - 0.58
   * - F1 least level in the transfer, V (record)
     -
     - 0.81 (0.76)
     - 0.69 (0.64)
     - 0.69 (0.63)
     - 0.95 (0.92)

The rows under mismatch of the same run are given below.

=============================================== ============ ========= ========================
Row                                             Limit        Corner    Samples
=============================================== ============ ========= ========================
transfer phase margin, 16 samples, deg          at least 60  fast_cold 71.4 to 73.4
test-path gain match, 8 samples, %              at most 0.2  fast_cold 0.007 to 0.205, open
=============================================== ============ ========= ========================

The test-path sample row is missed in sample 8 and stands open (Design failures, section 1.18).
With the pixel's and the replica's fingers drawn, each finger takes its own mismatch draw, so the
samples differ from those of the schematic followers (0.003 to 0.206% at commit dafa409). The
1x channel's settling over mismatch was last run on the former core (47.2 to 49.0 ns over 8
samples at slow_hot, seed 7, commit 43ed440) and was not rerun on this design; the 2x settling
over mismatch is in section 4.4.

The loop crossovers and the channel power at every corner are given below, from the same run.

=================================== ========= ========= ========= =========
Figure                              typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= =========
transfer loop crossover, MHz        42.8      43.3      32.3      55.5
autozero loop crossover, MHz        80.9      82.0      56.5      110.5
2x transfer loop crossover, MHz     30.3      30.6      22.9      39.2
2x autozero loop crossover, MHz     82.1      83.7      57.4      111.8
channel power, mW                   0.859     0.749     0.756     0.971
=================================== ========= ========= ========= =========

Power at fast_cold exceeds 0.9 mW; the specification holds power at the typical corner only.

The static blocks draw the power below, from the power bench (`make power`, commit 2cab547), with
the bias tree and the OTA on supplies of their own and the sink's current taken from VDDPIX at the
corner's dark column level. None of their bias has changed since; the split of Cc moves no
current. The phase drivers, level shifters and references are the channel's power of the sign-off
run less these, averaged over the read row. They are 0.011 to 0.014 mW above the core without the
gain switches: two more drivers and shifters, and Cc's switched part moving twice in every row.

=================================== ========= ========= ========= =========
Block, mW                           typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= =========
column sink (from VDDPIX)           0.337     0.298     0.298     0.377
bias tree                           0.171     0.150     0.151     0.193
OTA                                 0.295     0.251     0.258     0.335
drivers, level shifters, references 0.056     0.050     0.049     0.066
channel                             0.859     0.749     0.756     0.971
=================================== ========= ========= ========= =========

One sequencer serves every column of the array, and its phase lines are buffered into each
column's phase drivers. The specification's 0.9 mW row and the channel power above therefore judge
the column's own blocks, which are the column sink, the bias tree, the OTA, and the phase drivers
with their level shifters. The sequencer is given once for the array in the table below. Its
figures come from the routed block with its extracted parasitics and the kit's typical library at
200 MHz, with the activity of the logic bench run on the routed netlist
(the sign-off run of section 4).

=================================== =========
Sequencer, once for the array       mW
=================================== =========
flip-flops (27)                     0.157
clock tree with its three gates     0.104
other logic                         0.052
total                               0.313
=================================== =========

The total meets the project row on the sequencer's power (at most 0.35 mW). The switch controls
and the row kind take their clock through one of the kit's integrated clock gates, which passes
only the 18 edges of each row on which they move, the upper five bits of the row counter run on a
second gate at half rate, and the synchronisers of TEST_MODE and GAIN_2X on a third that passes
the row's last two edges. The clock tree is built of the kit's smallest buffer.

4.1 Main curves
---------------

The curves below are drawn by the generators beside them in doc/plots from the bench records of
the sign-off run at commit 2cab547, before the gain switches, and were not redrawn for this
design (each generator given that run's folder; `make plot-runs` makes such folders and `make
plots` draws from them).

.. figure:: plots/channel_read.png

   Full-scale read at typical: column, OUT and VREF_OUT, with the clock, S_AZ, S_COL and HOLD.
   Channel bench, drawn blocks extracted, the other blocks as schematics.

.. figure:: plots/ota_gain.png

   OTA DC gain against output level at the four corners, with the 66 dB limit. ota_dc bench,
   schematic (the bench holds no part of the drawn core).

.. figure:: plots/ota_bode.png

   Transfer loop gain at 0.55 V output, four corners. ota_loop bench, drawn sampling core. At
   10 kHz the measured gain is 52.7 to 54.4 dB, below the schematic core's 73 dB. Design
   failures, section 2.8 traces this to the capacitance between OUT and INN inside the drawn core,
   which closes a second feedback path that the probe at the OTA output cannot break; the former
   core, with 2 to 6 fF there, levelled off near 38 dB, and this one has 0.99 fF of wiring. The
   crossover and margin are not affected.

.. figure:: plots/linearity.png

   Held-output residuals from the least-squares line against column swing, five levels, four
   corners, with the 0.1% limit. Linearity bench, drawn sampling core.

4.2 Pixel ramps
---------------

The whole channel was read at five exposures from dark to full scale (0, 29, 58, 87 and 116 nA for
100 ns) at each corner (`make ramps`, 2026-12-23, commit 5d687c7, 20 runs, none failed, drawn
sampling core). The
error is the held output less the ideal output, VREF_OUT minus the column reset-signal difference.
The residual is taken from a least-squares line of the held output against the photodiode swing.
Gain and settling are not given for the dark read, which has no photodiode swing.

====== ========= ======== ======== ======== ====== ========= =========
Level  Corner    Held, V  Ideal, V Error,mV Gain   Settle,ns Resid.,mV
====== ========= ======== ======== ======== ====== ========= =========
0      typical   0.80064  0.80043  +0.21    -      -         -0.085
1/4    typical   0.67861  0.67761  +0.99    0.8297 27.9      +0.104
1/2    typical   0.55660  0.55479  +1.82    0.8313 33.1      +0.039
3/4    typical   0.43489  0.43224  +2.65    0.8319 35.9      -0.049
1      typical   0.31367  0.31020  +3.47    0.8320 37.9      -0.008
0      slow_cold 0.80157  0.80303  -1.46    -      -         -0.740
1/4    slow_cold 0.68227  0.68308  -0.82    0.8211 28.8      +0.548
1/2    slow_cold 0.56199  0.56207  -0.09    0.8210 34.1      +0.598
3/4    slow_cold 0.44149  0.44081  +0.68    0.8221 37.0      +0.124
1      slow_cold 0.32114  0.31971  +1.43    0.8230 39.3      -0.530
0      slow_hot  0.80787  0.80777  +0.09    -      -         -0.854
1/4    slow_hot  0.69024  0.68947  +0.77    0.7985 34.0      +0.643
1/2    slow_hot  0.57151  0.57014  +1.37    0.8054 41.3      +0.674
3/4    slow_hot  0.45261  0.45060  +2.01    0.8090 44.9      +0.145
1      slow_hot  0.33388  0.33119  +2.69    0.8111 47.4      -0.609
0      fast_cold 0.80115  0.80024  +0.91    -      -         +0.149
1/4    fast_cold 0.67661  0.67477  +1.85    0.8391 22.9      -0.040
1/2    fast_cold 0.55238  0.54958  +2.80    0.8421 27.2      -0.173
3/4    fast_cold 0.42861  0.42483  +3.78    0.8426 29.6      -0.130
1      fast_cold 0.30545  0.30065  +4.80    0.8424 31.3      +0.195
====== ========= ======== ======== ======== ====== ========= =========

The full-scale reads repeat the channel bench's figures of section 4. The ramp's gains and
nonlinearity at each corner are given below. The line gain is the slope against the photodiode
swing, and the two-point gain is taken from the dark and full-scale reads as a tester would.
Nonlinearity is the largest residual from a least-squares line, in percent of 0.5 V, against the
column swing (the sampling stage alone), against the photodiode swing and against the exposure.

========= ========= ========= =========== =========== =============
Corner    Line gain Two-point From column From PD     From exposure
========= ========= ========= =========== =========== =============
typical   0.8325    0.8324    0.0035      0.0207      0.0637
slow_cold 0.8212    0.8208    0.0082      0.1480      0.0900
slow_hot  0.8122    0.8118    0.0051      0.1708      0.0950
fast_cold 0.8441    0.8440    0.0067      0.0389      0.0984
========= ========= ========= =========== =========== =============

At slow_cold and slow_hot the nonlinearity against the photodiode is 0.148% and 0.171% with the
dark read and 0.046% and 0.050% without it. The follower's gain falls near the reset level at the
slow corners, which the model's 61-level record of section 6 shows as well (0.148% and 0.163%).
The operating point fails at these two corners and ngspice's transient fallback drops the
photodiode's initial level, so the priming row resets the photodiode from about 0.4 V, and it then
moves up by 3.5 and 9.2 mV during the dark read. The limit of 0.1% applies to the column-to-output
nonlinearity, which is 0.0082% at most here.

4.3 Test sequence
-----------------

An earlier tester's sequence (priming row, one test row, priming row, dark pixel read) was run
at each corner (`make test-sequence`, 2026-12-23, commit 5d687c7, four runs, none failed, drawn
sampling core). It takes the test path's zero from the dark read, which the procedure of section 5
no longer does, and the test-sequence bench has not been rerun with the entry, zero and span rows.
The tester's gain is (OUT_dark - OUT_test) / (VTH - VTL). The pixel gain is the two-point gain of
section 4.2, and the match is their difference in percent. The test error is OUT_test against
VREF_OUT minus the column difference of the test row.

========= ========= ========= ======= ====== ====== ====== ========= ==========
Corner    OUT_test  OUT_dark  VTH-VTL Tester Pixel  Match  Test err. Dark after
========= ========= ========= ======= ====== ====== ====== ========= ==========
typical   0.30040 V 0.80057 V 0.600 V 0.8336 0.8324 0.145% 3.09 mV   0.57 mV
slow_cold 0.30612 V 0.79891 V 0.600 V 0.8213 0.8208 0.063% 1.49 mV   1.09 mV
slow_hot  0.31331 V 0.80075 V 0.600 V 0.8124 0.8118 0.080% 3.00 mV   0.75 mV
fast_cold 0.29504 V 0.80110 V 0.600 V 0.8434 0.8440 0.068% 5.41 mV   1.10 mV
========= ========= ========= ======= ====== ====== ====== ========= ==========

In this order the test path matches the pixel path within 0.145%, at typical, against the 0.2% of
the specification's row, which the testpath bench judges with the test row after a full-scale
pixel read (0.170% at slow_hot). Before VCN was decoupled (design review R20) the test row held
1.2 mV apart at fast_cold after a full-scale and after a dark row, and the match in this order
was 0.201% there. At fast_cold OUT_test is 0.295 V, 5 mV below the 0.3 V end of the range that the
DC gain row covers, because the 0.6 V test swing is a little larger than the pixel's 0.585 V full
scale.

4.4 Gain of two
---------------

The table below gives the project rows of the gain of two at the four corners, from the same runs
as the table of section 4, the drawn figure first and the schematic one in brackets. Settling is
that of a 0.5 V output step, a column swing of 0.25 V, to 0.5 mV. The gain against twice the 1x
gain takes each gain as the slope between two reads of its own, 0 and 0.25 V at the column, and
the nonlinearity uses five 2x reads from 0 to 0.25 V. The first 2x read of that bench follows a
1x read, so it also shows the first row after a change of gain.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - settling of a 0.5 V output step to 0.5 mV, ns
     - at most 60
     - 41.4 (38.8)
     - 43.6 (41.1)
     - 56.0 (52.6)
     - 30.8 (28.7)
   * - gain against twice the 1x gain, %
     - at most 0.5
     - 0.235 (0.028)
     - 0.378 (0.032)
     - 0.220 (0.043)
     - 0.287 (0.003)
   * - nonlinearity, % of 0.5 V
     - at most 0.1
     - 0.0230 (0.0049)
     - 0.0708 (0.0028)
     - 0.0160 (0.0027)
     - 0.0115 (0.0076)
   * - transfer phase margin, deg
     - at least 60
     - 79.3 (79.8)
     - 81.0 (81.9)
     - 82.3 (83.4)
     - 75.9 (75.9)
   * - autozero phase margin, deg
     - at least 45
     - 59.3 (66.0)
     - 63.0 (70.1)
     - 67.8 (72.5)
     - 47.9 (56.7)
   * - DDS error, mV
     - at most 10
     - 6.29 (2.55)
     - 5.74 (2.14)
     - 4.47 (2.67)
     - 6.07 (2.99)
   * - test-path gain match, %
     - at most 0.2
     - 0.0471 (0.0053)
     - 0.1040 (0.0136)
     - 0.0491 (0.0389)
     - 0.0578 (0.0166)
   * - model agreement, mV
     - at most 2
     - 0.65
     - 1.16
     - 1.12
     - 0.32

Over 4 mismatch samples at slow_hot, its thinnest corner, the 2x settling reads 55.0 to 57.0 ns
(`signoff sim signoff/wenra.toml channel_2x --corner slow_hot --samples 4`, drawn core). The 2x
offset is -5.5 to -8.5 mV (section 6), twice the 1x offset and more, so the 2x DDS error runs
higher than in 1x. The gain ratio and the 2x nonlinearity are larger on the drawn core than on
the schematics: OUT's 0.99 fF to INN adds to Cf alone, and weighs twice in 2x (design review
R27).

The gain switches load the 1x channel as well: the C units reach CFP through a gate, their
straps and CFC's spine add 30 fF of wiring to the feedback node, and a third of Cc passes its own
gate. The table below sets the worst 1x figures of the core without the switches (the sign-off
run at commit 2cab547) beside those of this design.

=================================== ============= ============== =====================
Figure, worst corner                before        with switches  change
=================================== ============= ============== =====================
settling, ns                        47.7          49.2           1.2 to 1.5 ns longer
transfer phase margin, deg          71.4          72.4           better
autozero phase margin, deg          50.9          48.9           up to 2.0 deg less
nonlinearity, % of 0.5 V            0.0107        0.0128         worse at two corners
test-path gain match, %             0.065         0.026          worse at fast_cold
power at typical, mW                0.848         0.859          0.011 mW more
DDS error, mV                       3.19          2.28           better
dark read after test rows, mV       3.87          2.50           better
dark read after overrange, mV       3.81          2.49           better
model agreement, mV                 0.86          0.70           better
one-run offset, mV                  -3.92         -2.36          better
=================================== ============= ============== =====================

Every 1x row and goal that was met before is still met. The settling goal of 40 ns was missed
before and stays missed.

4.5 Repairs of the gain-of-two review
-------------------------------------

S_AZ became a 1.2 V transmission gate driven from its phase driver, half of Cc is switched for
the 2x transfer, HOLD falls at edge 49, the linearity and offset benches drive G2 and CCX as the
sequencer does, and each lag figure is the difference of two dark reads in one deck. The table
below gives the figures that these changes move, on the drawn blocks, before (the clean-clone
run at commit fa0b1c1, the tables above) and after (the clean-clone run at commit 003884a; the
one-run offsets from `signoff sim signoff/wenra.toml offset --samples 0` at commit aab87db).

=================================== ========= ========= ========= ========= =========
Figure                              when      typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= ========= =========
nonlinearity, % of 0.5 V            before    0.0019    0.0106    0.0061    0.0128
                                    after     0.0022    0.0003    0.0004    0.0082
offset, one run, mV                 before    -1.52     -1.56     -0.73     -2.36
                                    after     -0.45     -0.55     +0.02     -0.36
DDS error, mV                       after     0.25      0.06      0.23      0.27
2x DDS error, mV                    after     0.02      0.10      0.30      0.82
2x transfer margin, deg             after     72.1      74.1      76.0      68.0
2x autozero margin, deg             after     58.3      58.6      67.5      47.1
2x settling, ns                     after     35.8      37.8      48.5      26.8
OUT's move 2 ns after HOLD, mV      after     0.0002    0.0001    0.0013    0.0004
lag after overrange, mV             after     0.64      0.22      1.59      0.15
lag after a full-scale row, mV      after     0.036     0.025     0.118     0.034
2x lag after overrange, mV          after     1.70      0.33      3.71      0.56
2x lag after a half-scale row, mV   after     0.051     0.022     0.069     0.147
lag after test rows, mV             after     0.019     0.007     0.044     0.020
=================================== ========= ========= ========= ========= =========

The offset sigma over 30 samples at typical is 0.21 mV (0.38 mV before). The S_AZ dummy is half
of S_AZ's devices and serves both gains. The earlier lag figures read the dark output against
VREF_OUT and held the offset (2.49 mV after overrange and 2.50 mV after test rows at fast_cold).

5 Production test of the gain
=============================

The channel gain is measured without light by driving the replica follower from forced levels.
Each gain is a two-point slope of its own path. A test row with VTL equal to VTH gives the test
path's zero and a test row with VTL 0.6 V below VTH gives its span, so an offset between the pixel
path and the test path does not count as gain. The levels are given below.

====== ======== ======== ==================================================================
Level  Zero row Span row Condition
====== ======== ======== ==================================================================
VTH    2.52 V   2.52 V   within 50 mV of the photodiode reset level (VRST plus 16 to 20 mV)
VTL    2.52 V   1.92 V   equal to VTH in the zero row, VTH - 0.6 V in the span row
====== ======== ======== ==================================================================

The follower gain moves by up to 3.4% a volt of input level (section 6), which sets the 50 mV
window on VTH. TEST_MODE passes a two-stage synchroniser and is sampled at row start: it must be
high at the clock edge two cycles (10 ns) before a row starts for that row to be a test row, and
low at that edge for a pixel row. The first row after RST_N is a priming row whatever TEST_MODE
is.

The first test row after pixel rows holds a few tenths of a millivolt away from the test rows that
follow it (from -0.36 to +0.48 mV over the corners), so it is read as an entry row and kept out of
the gain. VTL is changed after HOLD of the zero row falls and must be settled at its span level
when LVL_LO turns on at edge 3 of the span row. The testbench steps it in cycle 2 of that row,
when neither test gate is on. The procedure is as follows.

1. Release RST_N and let the priming row run. HOLD stays low.
2. With VTL at VTH, assert TEST_MODE for three rows. The first is the entry row, whose output is
   not used. The second is the zero row, which holds OUT_zero.
3. Set VTL to VTH - 0.6 V at the start of the third test row, the span row, which holds OUT_span.
4. The row after test mode ends is a priming row, and HOLD stays low. Read the row after it in
   the dark and take OUT_dark.
5. Compute the gain G = (OUT_zero - OUT_span) / (D_span - D_zero), where D is VTH - VTL of each
   row as forced at the pins.

The tester applies the limits below.

=================== ====================== ====================================================
Quantity            Limit                  Basis
=================== ====================== ====================================================
OUT_dark - VREF_OUT within 10 mV           dark read after the test rows, 0.98 to 2.50 mV over
                                           the corners
G                   0.7014 to 0.9980       gain row of 0.7 to 1.0, narrowed by the 0.2%
                                           allowed between the test and pixel paths
=================== ====================== ====================================================

The testpath bench runs this procedure after an exposed pixel read. The pixel gain is the slope
between the exposed read and the dark read, and the match is the difference of the two gains in
percent. OUT_zero - OUT_dark is the offset between the two paths. The earlier procedure took the
test path's zero from the dark read and so counted this offset as gain, about 0.2% a millivolt.
The figures below come from the sign-off run of section 4 (drawn blocks).

========= ========== ======= ====== =================== ========= ==========
Corner    Pixel gain G       Match  OUT_zero - OUT_dark Entry row Dark after
========= ========== ======= ====== =================== ========= ==========
typical   0.83986    0.83982 0.004% -0.01 mV            +0.16 mV  1.79 mV
slow_cold 0.82924    0.82920 0.005% +0.01 mV            -0.12 mV  1.65 mV
slow_hot  0.81801    0.81806 0.006% -0.04 mV            -0.01 mV  0.98 mV
fast_cold 0.85236    0.85215 0.026% +0.01 mV            -0.90 mV  2.50 mV
========= ========== ======= ====== =================== ========= ==========

The entry row column is that row's output less OUT_zero, and the last column is OUT_dark less
VREF_OUT, in magnitude. Over the four corners G lies between 0.8181 and 0.8522. Over 8 mismatch
samples at fast_cold the match reaches 0.205% in one sample, above the 0.2% row
(Design failures, section 1.18).

5.1 In the gain of two
----------------------

The same procedure checks the 2x gain with GAIN_2X high through the whole sequence and VTL =
VTH - 0.3 V in the span row, which gives the same output swing as the 1x span. The tester takes
OUT_dark - VREF_OUT within 15 mV, twice the 1x window with room for the 2x offset, and G between
1.4028 and 1.9960, twice the 1x limits. The testbench reads the pixel at a little under half the
1x exposure, so that its output stays above 0.3 V with the 2x offset.

========= ========== ======= ====== =================== ========= ==========
Corner    Pixel gain G       Match  OUT_zero - OUT_dark Entry row Dark after
========= ========== ======= ====== =================== ========= ==========
typical   1.67475    1.67554 0.047% -0.04 mV            +0.90 mV  7.11 mV
slow_cold 1.64609    1.64780 0.104% +0.02 mV            -0.90 mV  6.10 mV
slow_hot  1.62255    1.62334 0.049% -0.09 mV            -0.14 mV  5.40 mV
fast_cold 1.70307    1.70209 0.058% +0.01 mV            -1.14 mV  8.47 mV
========= ========== ======= ====== =================== ========= ==========

The ratio of the 2x test gain to twice the 1x test gain is 0.9922 to 0.9987 over the corners. It
is not a screen for the 2x gain row: the replica's follower gain falls with its input level by up
to 2.7% a volt (section 6), and the 1x and 2x spans cover 0.6 V and 0.3 V of it, so the ratio
holds the follower's level dependence as well as the stage's. The stage's own ratio, from column
to output, is the 2x gain row of section 4 (0.22 to 0.38%).

6 Channel model
===============

The real-number model (model/channel_model.sv) follows the sequencer's switch enables and
computes the column and the held output from the equations below. Icarus runs it.

- The column is Vcol = Vcol0 + g (Vpd - Vpd0) + (k/2) (Vpd - Vpd0)^2 about Vpd0 = 2.2 V, with the
  follower gain g and its slope k (body effect and sink). The replica uses the same function on
  VTH or VTL.
- The charge on INN is frozen when S_AZ opens. Once S_FB closes,
  Vout = (Vref - (Cin/Cf) dVcol + Voff + Vcm/(A beta)) / (1 + 1/(A beta)), where dVcol is the
  column's move since the S_AZ break, A the OTA gain at the output level (linear in dB between
  0.3 V and 0.8 V) and beta the transfer loop's feedback factor.
- The output moves towards that value as a first-order loop at the transfer crossover, or at the
  autozero crossover towards VCM while S_AZ is closed, and its step is bounded by the rising or
  falling slew rate.

The model bench (`model`, tclsh benches/model.tcl) makes the parameters at each corner from its
own block runs of the transistor netlists that signoff supplies: a DC sweep of the pixel, replica,
sink and bias tree; ota2s at both ends of the output range and as a follower on 1.25 pF for the
slew rate; sc_core in the transfer and autozero loops for the crossovers and 1/beta; and the
sampling stage with its drivers over a dark row and a full-scale row, at the follower's column
levels, for Cin/Cf and the offset. The same loop and stage runs with the C units on VREF_OUT and
Cc's switched part out give the 2x parameters. The 2x loop closes through S_FB, so its crossover
comes from two closed-loop runs, the gain from VCM and beta from a current into OUT. The bench then
runs one full-scale 1x read and one 2x read at a little under half that exposure of the whole
channel, gives the model the photodiode levels of each read at the S_AZ break and at the end of
HOLD, and compares the held outputs. The table below gives the parameters and the agreements
from the model bench in the sign-off run of section 4 (drawn blocks).

=================================== ========= ========= ========= =========
Parameter                           typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= =========
follower gain g                     0.8403    0.8304    0.8196    0.8528
gain slope k, 1/V                   -0.0009   -0.0230   -0.0273   0.0070
follower fit residual, mV           0.11      0.30      0.32      0.05
Cin/Cf                              1.0000    1.0004    1.0003    0.9997
feedback factor beta                0.4384    0.4431    0.4426    0.4332
OTA gain at 0.3 V / 0.8 V, dB       84.4/84.6 87.6/85.3 81.8/80.8 85.5/86.4
transfer / autozero crossover, MHz  43.2/80.9 43.8/82.0 32.8/56.5 55.9/110.5
slew rate rising / falling, V/us    131/81    112/72    109/74    150/87
offset, mV                          -1.81     -1.66     -1.03     -2.49
held output, transistors, V         0.30152   0.30757   0.31746   0.29095
held output, model, V               0.30132   0.30697   0.31676   0.29083
agreement, mV (at most 2)           0.20      0.60      0.70      0.12
2x Cin/Cf                           1.9962    1.9973    1.9969    1.9954
2x feedback factor beta             0.2197    0.2220    0.2218    0.2171
2x transfer / autozero crossover    28.8/82.1 29.3/83.7 22.1/57.4 37.0/111.8
2x offset, mV                       -7.18     -6.10     -5.49     -8.54
2x held output, transistors, V      0.32209   0.33078   0.34032   0.31052
2x held output, model, V            0.32145   0.32962   0.33920   0.31020
2x agreement, mV (at most 2)        0.65      1.16      1.12      0.32
=================================== ========= ========= ========= =========

Cin/Cf is within 0.04% of one and its 2x value within 0.23% of two on the drawn core, where OUT
couples under 1 fF to INN (section 11); on the former core its 2.2 fF held Cin/Cf 0.6 to 0.8% below one (Design failures, section
2.8). The committed parameter file model/typical.params, which
the sequencer's testbench reads, is the typical column, written by `make model-params`.

The sequencer's self-checking testbench drives this model. Besides the switch rules of section 3
edge by edge, it checks the held output of every judged row within 10 mV: pixel rows at full
scale, half scale and dark, test rows against the replica swing from VTL to VTH, the priming rows
(HOLD must stay low) and the dark read after a test row. It runs 1x and 2x rows, with eight
changes of GAIN_2X in both directions, one of them together with a change of TEST_MODE, and reads
the first row after each change like any other.

Records too long for CI come from the model. model/linearity.tcl, as `make model-linearity` runs
it, reads 61 photodiode swings from 0 to 0.6 V in 1x with the parameters that the model bench of
the sign-off run of section 4 wrote at each corner. The nonlinearity from the photodiode to the
held output is below, against the least-squares line, in percent of 0.5 V. It is
the follower's, because the sampling stage is linear in the model, and the follower fit leaves up
to 0.32 mV of its own.

=================================== ========= ========= ========= =========
Figure                              typical   slow_cold slow_hot  fast_cold
=================================== ========= ========= ========= =========
gain, photodiode to output          0.8402    0.8301    0.8191    0.8526
nonlinearity, % of 0.5 V            0.006     0.136     0.162     0.042
=================================== ========= ========= ========= =========

7 Split-length study
====================

The column sink, the OTA's first-stage load and its second-stage source are each made of N equal
devices in series. The split-length testbench compares each composite for N = 1, 2 and 3 with a
single device of the same width and of length N La. Each device is biased from a diode-connected
copy of itself at its place's current, with its drain held at the place's typical level (column
1.1 V, CMP 0.38 V, OUT 0.55 V) and its bias node decoupled. The table below gives the figures of
the whole place, with drain capacitance taken at 1 MHz (`make splitlength`, 2026-12-23, kit
devices alone). They are records, not limits; each cell gives the composite, then the single
device of equal length.

======================================== ============ ============ ============ ============
Figure                                   typical      slow_cold    slow_hot     fast_cold
======================================== ============ ============ ============ ============
column sink, gm rout, N = 1              63.1         63.0         62.6         63.3
column sink, gm rout, N = 2              106 / 119    107 / 118    102 / 117    108 / 119
column sink, gm rout, N = 3              135 / 162    138 / 162    130 / 158    140 / 164
column sink, rout, kOhm, N = 3           188 / 257    175 / 242    211 / 289    169 / 232
column sink, drain cap., fF, N = 3       27.0 / 26.2  27.5 / 26.7  27.6 / 26.8  26.4 / 25.6
first-stage load, gm rout, N = 1         20.6         21.9         18.6         22.4
first-stage load, gm rout, N = 2         29.2 / 24.1  32.0 / 25.6  24.7 / 21.3  32.7 / 26.1
first-stage load, gm rout, N = 3         33.0 / 25.4  37.6 / 27.4  24.5 / 20.8  38.5 / 28.0
first-stage load, rout, kOhm, N = 3      286 / 217    292 / 208    254 / 217    289 / 202
first-stage load, drain cap., fF, N = 3  2.42 / 2.04  2.37 / 2.02  2.69 / 2.25  2.32 / 1.97
second-stage source, gm rout, N = 1      24.9         26.7         22.5         27.6
second-stage source, gm rout, N = 2      41.7 / 30.9  45.5 / 32.4  36.5 / 28.4  47.0 / 33.4
second-stage source, gm rout, N = 3      52.7 / 34.8  58.0 / 36.3  45.6 / 32.2  60.1 / 37.2
second-stage source, rout, kOhm, N = 3   31.7 / 20.4  31.3 / 18.9  32.5 / 23.0  31.3 / 18.4
second-stage source, drain cap., fF, N=3 51.5 / 45.1  51.9 / 45.8  53.1 / 46.2  50.3 / 44.3
======================================== ============ ============ ============ ============

In the lv places the composite of three beats a single device of equal length: the second-stage
source reaches 1.5 times the single device's gm rout and the first-stage load 1.3 times. In the
hv column sink it reaches 0.83 times. At slow_hot the third device of the first-stage load adds
nothing over two (24.5 against 24.7). Each composite has 3% (sink) to 19% (load) more drain
capacitance than the single device. The masters run at Vds = Vgs, so the mirrored currents differ
from nominal by up to 13%.

.. figure:: plots/splitlength.png

   gm rout and rout against N for the three places, composite solid and single device of length
   N La dashed, typical with the four-corner spread as bars. Split-length testbench, kit devices.

8 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of a
read is an estimate from .noise plus kT/C terms. The table below gives the four terms and their
root-sum-square at the held output (`make noise`, 2026-12-23, commit 5d687c7, drawn sampling
core).

====================================== ======= ========= ======== =========
Term, uV rms                           typical slow_cold slow_hot fast_cold
====================================== ======= ========= ======== =========
photodiode reset kT/C, two resets      533     476       557      500
held on INN at the S_AZ break          757     633       732      773
transfer: OTA, switches and bias       498     430       521      477
column follower and sink, two samples  215     199       229      202
total                                  1073    923       1082     1056
====================================== ======= ========= ======== =========

The reset term is kT/C on the 20 fF photodiode for both resets that a read subtracts, times the
pixel-to-output gain of 0.79 to 0.84. The other terms come from .noise in the autozero and
transfer configurations, integrated from 1 MHz, below which DDS cancels, to 10 GHz. The break term
is the charge held on INN over Cf, taken with the measured (Cin + Cf + Cp)/Cf of 2.19 to 2.23, and
it is the largest. The 1 pF capacitor on VCN (design review R20) halves it: without that capacitor
the total was 1.61 mV at typical. The ADC's own kT/C (59 to 70 uV) and the reference buffers' noise
are not included. The schematic core gives 972 uV at typical. The kit's rppd resistor makes its
full thermal noise in .noise (ratio 1.000 to 4kTR), and the hv switches integrate to kT/C on
1 pF within 1%.

The gain of two was run on the same bench with its gain_2x parameter at 1, beside a 1x run
(`signoff sim signoff/wenra.toml noise --schematic --samples 0`, without and with `--at
gain_2x=1`, 2026-12-24, commit e299740). Every block was simulated from its schematic, the
sampling core included, because the drawn core is being redrawn for the gain-select ports. The 1x
output noise below is therefore the schematic's, which lies under the drawn core's of the table
above. The conversion gain is the measured photodiode-to-output gain times the electron charge,
over the photodiode's measured capacitance of 19.5 fF. The read noise is the output noise over the
conversion gain, and the full well is the charge that swings the output by 0.5 V, which both gains
allow. The dynamic range is the full well over the read noise.

============================ ========== =========== ========== ===========
Figure                       1x typical 1x slow_hot 2x typical 2x slow_hot
============================ ========== =========== ========== ===========
conversion gain, uV/e-       6.87       6.55        13.73      13.10
output noise, uV rms         976        991         1862       1879
read noise, e- rms           142        151         136        143
full well, e-                72 800     76 300      36 400     38 200
dynamic range, dB            54.2       54.1        48.6       48.5
============================ ========== =========== ========== ===========

The gain of two lowers the read noise by only about 5%, from 142 to 136 electrons at typical and
from 151 to 143 at slow_hot, and it costs 5.6 dB of dynamic range. The reset kT/C, the charge held
on INN and the column noise all reach the output through the photodiode-to-output gain, so in
electrons they are nearly the same in both gains. Only the transfer term does not double at the
output, and it falls from 64 to 44 electrons at typical. At slow_cold and fast_cold the read noise
is 126 and 136 electrons in 1x and 120 and 130 electrons in 2x, and the dynamic range is 55.4 and
54.4 dB in 1x and 49.8 and 48.7 dB in 2x.

9 Crossing corners
==================

Each block's shortest bench was run once at the crossings that the supply and temperature ranges
allow (`signoff sim benches/crossings.toml BENCH --samples 0`, as `make crossings` runs it,
2026-12-23, commit 2cab547, drawn blocks). These runs predate the gain switches and were not
rerun on this design. The level shifter's bench, which holds no drawn block, was not rerun, and
its delays come from the run at commit dafa409. The offset figure is one run without mismatch. The crossings are ff at 85 C with 1.08 V and 2.97 V
(ff_hot_low), ss at -20 C with 1.08 V and 3.63 V (ss_cold_pixel_high), ss at 85 C with bcs
passives (ss_bcs) and ff at -20 C with wcs passives (ff_wcs).

=========================== ========== ================== ======== ======== ==============
Figure                      ff_hot_low ss_cold_pixel_high ss_bcs   ff_wcs   Limit or goal
=========================== ========== ================== ======== ======== ==============
OTA DC gain, dB             76.5       85.2               80.7     85.5     at least 66
least margin to vdsat, mV   -27.8      64.2               64.7     66.0     at least 60
transfer phase margin, deg  73.5       78.1               74.5     76.9     at least 60
autozero phase margin, deg  55.0       65.1               57.6     64.4     at least 45
nonlinearity, %             0.0036     0.0151             0.0051   0.0040   at most 0.1
offset, one run, mV         -0.65      -8.57              -0.70    -4.68    (sigma judged)
gain match, %               0.061      0.075              0.037    0.007    at most 0.2
dark read after test, mV    1.14       8.65               0.99     4.70     at most 10
dark read after overrange   0.08       7.94               0.06     4.59     at most 5
settling, ns                38.2       35.3               41.1     32.9     at most 60
F1 least level, V           0.71       0.68               0.69     0.95     (record)
DDS error, mV               0.91       7.84               0.66     4.30     at most 10
power, mW                   0.766      0.858              0.746    0.958    (typical only)
reset feedthrough, mV       19.4       16.5               17.1     19.1     at most 30
level shifter delay, ns     0.90       1.16               1.30     0.57     at most 2
=========================== ========== ================== ======== ======== ==============

Every block works at every crossing. Two goals are missed. The headroom goal is missed at
ff_hot_low, where the diode-side NMOS cascode sits 27.8 mV short of pinch-off (Design failures,
section 6); the gain there still meets the 66 dB row. The dark read after overrange is 7.94 mV at
ss_cold_pixel_high, where slow devices meet the high VDDPIX: the S_AZ residue follows VDDPIX
through the dummy's gate swing, and on the schematic the same dummy leaves it 11 mV apart between
ss_bcs and ss_cold_pixel_high, so no one width holds both within 5 mV (Design failures, section
1.20). Both stand open in signoff/pending. The settling goal of 40 ns is missed at ss_bcs as at
slow_hot. The power row, which the specification sets at typical alone, is judged at every
crossing by signoff sim, and ff_wcs draws 0.958 mW.

10 Pixel
========

The pixel has three sg13_hv devices: MRST (PMOS, 0.15/0.5 um), MSF (8/0.45 um in two 4 um fingers)
and MSEL (24/0.6 um in six 4 um fingers). MSF and MSEL share one 4 um diffusion, with their common
node on one contact between them, and MRST sits above them in its own n-well. The drawn pixel is
9.36 um by 6.90 um, which is its pitch, and covers 64.6 um2 (`signoff run signoff/pixel3t.toml`,
commit 2cab547). Its row lines run on Metal2 and its column lines on Metal3 across the cell, so
pixels abut into an array. The photodiode is the bench's, so its junction is not drawn.

The replica in the test mux is drawn by the same procedure as the pixel's MSF and MSEL, in the same
orientation, so its extracted devices and junctions are the pixel's. Each block has a row of its
own on its extracted netlist, given below with its configuration's run at the same commit.

=================================================== ============ ======= ========= ======== =========
Row of a drawn block                                Limit        typical slow_cold slow_hot fast_cold
=================================================== ============ ======= ========= ======== =========
pixel3t: reset feedthrough on PD, mV                at most 30   17.97   16.64     17.05    19.10
test_mux: replica gain against the pixel's, %       at most 0.05 0.0016  0.0005    0.0005   0.0040
col_sink: sink current with COL at 1.1 V, uA        90 to 110    101.5   101.0     101.0    102.1
=================================================== ============ ======= ========= ======== =========

11 Layout
=========

The sampling core, the pixel, the test mux and the column sink are each drawn by one Magic Tcl
script under layout/ (`make layout`), from the kit's device generators and a few painting
procedures that the scripts share. Each has a configuration of kind analog in signoff/ and passes
the kit's KLayout DRC deck with zero errors, matches its schematic in LVS, and has a LEF abstract
that Magic writes beside its GDS, with the pins on the metal of their nets. Antenna and density
rules are not run. Every channel bench simulates the four blocks from their extracted netlists. The
bias tree, the phase drivers and the level shifters are schematics, and so is the OTA where a bench
holds it alone (ota_dc, startup, power).

=========== ================== ========= ===============================================
Block       Size, um           Area, um2 Run
=========== ================== ========= ===============================================
sc_core     90.95 x 126.55     11,510    `signoff run signoff/sc_core.toml`, 3f4757e
pixel3t     9.36 x 6.90        64.6      `signoff run signoff/pixel3t.toml`, fa0b1c1
test_mux    10.24 x 7.445      76.2      `signoff run signoff/test_mux.toml`, fa0b1c1
col_sink    33.3 x 8.4         279       `signoff run signoff/col_sink.toml`, fa0b1c1
=========== ================== ========= ===============================================

The sampling core was redrawn from 22,283 um2. Its devices stand in four lines under the capacitor
array, each line with a channel of Metal3 tracks below it for the sources, drains and bodies and
one above it for the gates. The tracks of the ports and of the capacitor nets run to a bank of
Metal4 spines at the left edge, where the pins are. The inner nodes of the OTA are joined by short
spines among their own devices. Cc, Cx and Ccx lie over the OTA's first lines, with their bottom
plates on OUT between the tracks and their top plates. The switch line holds the gain-select gates
and the gates of Cx and Ccx as two-finger devices, each pair sharing its capacitor node's
diffusion, and the array's dummy row lies over the line's gate channel. The matching drawn is
listed below.

=============================== ===============================================================
Group                           Arrangement
=============================== ===============================================================
input pair                      A A B B B B A A, dummies at both row ends
PMOS folded sources             A B A B B A by drain pairs
NMOS composite mirror           each stack split into two half stacks, A B B A at every level
Cin (A) and Cf (B fixed, C)     2 x 4 units of 125 fF, A B C A over A C B A, ring of 16 dummies
cascodes, tail, second stage    side by side with end dummies, not interdigitated
switches                        S_AZ and its dummy first in their line, next to the bank
=============================== ===============================================================

Cf is drawn as two fixed units (B) and two switched units (C). Each unit has a bottom-plate strap
of its own, 0.3 um Metal3 under its row, on the side of the row away from INN's spine. Cin's straps
are the outer two of each row, with a VSS strap inside each, and the C straps run to their own
spine, CFC, which the gain-select gates join to CFP (1x) or to VREF_OUT (2x). Each unit's top
plate meets a TopMetal1 spine of INN in the gap between the two rows through the same stub.

INN is kept off every switch control. Its spine in the bank runs between two VSS spines, each of
its tracks in the device lines has a VSS track on either side, its TopMetal1 run to the array
passes over a VSS Metal5 plate, and OUT leaves every switch upwards so that no OUT wire runs beside
INN. The couplings of INN read from the extracted netlist are given below
(`signoff run signoff/sc_core.toml`, couplings bench, clean-clone CI run at commit 3f4757e).

========================================= ========= ==========================================
Wiring capacitance of INN                 fF        Effect
========================================= ========= ==========================================
to OUT                                    0.99      adds to Cf alone (goal under 1 fF)
to the Cin bottom plates (COLP)           4.80      1.200 fF a unit, in parallel with Cin
to the fixed Cf bottom plates (CFP, B)    2.40      1.200 fF a unit, in parallel with Cf
to the switched Cf bottom plates (CFC, C) 2.41      1.204 fF a unit, with Cf (1x) or a load (2x)
to the thirteen switch controls           1.37      sets part of the S_AZ residue
in all                                    72.5      mostly to the VSS shields
========================================= ========= ==========================================

The bottom-plate couplings per unit are equal within 0.004 fF, which moves Cin/Cf by -0.0016% in
1x and -0.0002% in 2x. Before the gain switches, with C joined to CFP and one Cin strap a row, the
figures were 1.18 fF a unit for Cin and 1.24 fF for Cf (-0.047%), and the core before the redraw
had 2.2 fF from OUT to INN. Other nets carry 109 fF of wiring on OUT, 75 fF on the compensation
node CMP, 33 fF on Ccx's node CCP, 32 and 34 fF on the folded nodes, 9.2 fF between the Cin and
Cf bottom plates and 33 fF between CFC and CFP, which in 1x are one node.

.. figure:: plots/sc_core_layout.png

   The drawn sampling core (`make layout-plot`, from build/layout/sc_core.gds at commit 3f4757e).

12 Conditions of use
====================

The hv devices are rated for 3.3 V between gate and source. At the 3.63 V corner the level
shifters and switches exceed that rating, and the figures at that corner are given on that
condition. After a row that drives OUT to its low rail, the Cf plate falls below ground until
S_REF closes, and S_REF's hv devices then exceed their 3.3 V rating at every corner. VCM,
VREF_OUT and VRST are held at their values over all corners. The channel draws power only from
VDD, VDDPIX and the references; the figures include all of them.

13 Open items
=============

The items below stand in signoff/pending, which CI prints on every run.

- The one-device second-stage source (design review R18) is caught by the project row on the
  model's OTA gain but not by the DC gain row: the slip leaves 73.4 dB at slow_hot, above the
  66 dB row. That fault entry is a listed miss.
- The two-point test-path match over 8 mismatch samples at fast_cold reads 0.205% in one sample
  against 0.2%, with the pixel and replica drawn (Design failures, section 1.18).
- The settling goal of 40 ns is missed at slow_hot (49.2 ns), after three recorded attempts.
- The crossings (section 9) were not rerun on this design, in either gain. Two cases stay open
  from earlier designs: the headroom goal at the ff, 85 C, 1.08 V crossing (-27.8 mV) and the dark
  read after overrange at the ss, -20 C, 1.08 V, 3.63 V crossing (7.94 mV, read then against
  VREF_OUT).
- The ramps, the test sequence (sections 4.2, 4.3, 5 and 5.1) and the split-length study were not
  rerun on this design, and the noise estimate of section 8 comes from the schematics of an
  earlier design.
- The bias tree, the level shifter and the phase driver are not drawn, and standby is not built.
