.. ----------------------------------------------------------------------------
.. failures.rst    design failures met and how they were fixed
.. ----------------------------------------------------------------------------

================
Design failures
================

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation.

1 Analog blocks
===============

1.1 OTA input pair in triode
----------------------------

The first OTA used a 4 um wide, 0.5 um long composite mirror load. Its 0.78 V source-gate drop left
the input pair with 0.13 V across it. A wider mirror (about 0.55 V source-gate) fixed it; a 6 um
mirror still left 0.08 V at slow_cold, so the mirror was set at 12 um a device.

1.2 OTA inputs swapped
----------------------

The first netlist had INN on the mirror-output side of the pair, which closed the loops with
positive feedback. INN now drives the diode side.

1.3 Autozero loop at 25 to 31 degrees
-------------------------------------

A 2 um S_AZ (about 4 kOhm) with about 1.1 pF on INN put a 38 MHz pole into the beta = 1 loop, and
the heavy mirror added another near 70 MHz. The switches went to 8 um, the mirror to 12 um and Rz
to about 5.8 kOhm, which gives 40 to 53 degrees over the corners.

1.4 S_AZ charge left 19 mV on the output
----------------------------------------

With a half-size S_AZ dummy the held output sat 19 mV above VREF_OUT at zero swing, and the channel
read a full-scale step 20 mV off (function_corners at typical). At 0.65 V the PMOS half of S_AZ
hardly conducts, and with the level shifters' sub-nanosecond edges most of the NMOS channel charge
lands on INN instead of splitting evenly. A sweep of the dummy width (4, 6, 8, 10 um) at typical
gave +19, +7, -6 and -21 mV; 7 um leaves under 1 mV at all four corners.

1.5 Level shifter slow, then stuck
----------------------------------

The first level shifter (hv NMOS 4/0.6, hv PMOS 0.5/0.5) took 1.4 ns at typical, and with a 1 um
PMOS it did not flip at slow_cold or at the contention crossing (ss, 1.08 V with 3.63 V, -20 C).
The hv NMOS pull-down gets only 1.08 V of gate there, about 31 uA/um against 180 uA/um for the hv
PMOS. The pull-downs went to 8/0.45 and the PMOS to 0.6/0.5, with output inverters of low trip
point; the delay is now 0.82 ns at typical and 1.30 ns at slow_hot.

1.6 Test-mux gates injected 83 mV onto the replica gate
-------------------------------------------------------

1 um test-mux gates left 83 mV on the 7 fF replica gate at turn-off. They were narrowed to 0.3 um
(38 mV). The sequencer keeps the sampled level driven through the S_AZ break, so the residue does
not reach a read.

1.7 Folded stage pinched at its cascodes
----------------------------------------

The first sizing of the folded-cascode stage left the PMOS cascodes and the output-side NMOS
cascode within 0 to 30 mV of their vdsat at slow_hot, and the gain there fell to 65.8 dB. The
output node D2 sits at VDD minus the second-stage source-gate drop, 0.56 V at slow_hot and 0.87 V at
fast_cold, so the output column is squeezed from below at slow_hot and from above at fast_cold. The
second-stage PMOS went to 160 um (D2 up by about 20 mV at slow_hot), the PMOS sources to 48/0.5 um,
the mirror devices to 2/0.5 um and the cascodes to 20/0.35 um (PMOS) and 12/0.35 um (NMOS). The least
margin is now 62.9 mV and the gain 80.0 dB at slow_hot.

1.8 Kit MOS card outside its finger width
-----------------------------------------

A 70 um lv PMOS drawn as one finger carried 5.6 uA, as two fingers 31 uA, and as seven fingers
211 uA, at the same bias. Sizing runs made with 16 um and 35 um fingers gave margins up to 120 mV
wrong. Every lv device now has fingers of 10 um or less, where the current no longer depends on
the finger count.

1.9 Cascode bias that did not track the mirror
----------------------------------------------

The margin of the composite mirror depends on VCN, and three generators missed 60 mV somewhere. A
triode replica of 0.38/0.5 um devices gave 35 mV at fast_cold against 64 mV at slow_hot. Replicas
of the mirror's width at longer length moved the excess to slow_hot (up to 40 mV of spread), and a
diode stack behaved the same way. A source follower alone gave the opposite sign, high at
fast_cold and low at slow_hot by 44 mV. VCN now takes the follower's level plus a small triode
drop, which leaves 14 mV of spread between the corners.

1.10 Autozero loop at 14 to 30 degrees with cascode compensation alone
----------------------------------------------------------------------

With Cc into the cascode source and no other help, the transfer loop had 56 to 68 degrees and the
autozero loop 14 to 30 degrees. The composite mirror pole near 130 MHz and the fold nodes sit under
the 100 MHz crossover of the beta = 1 loop. Smaller cascodes, with less drain capacitance on the
mirror node, gained about 7 degrees, and a Cc landed on F2 or split between both cascodes was
worse. Cx is now switched onto the compensation node during SHS only. At 12 x 12 um (about 216 fF) the
autozero loop had 51.5 to 65.4 degrees on the schematic but 45.6 degrees at fast_cold on the
extracted core, so Cx went to 14 x 14 um (about 294 fF): 54.3 to 67.3 degrees extracted, with the
transfer loop at 64.0 to 73.0 degrees and its crossover unchanged.

1.11 A floating Cx plate failed the operating point
---------------------------------------------------

With its switch open, the plate of Cx had no DC path, and the ota_loop operating point failed
(gmin and source stepping) at typical and fast_cold. A second switch shorts Cx while it is out of
the loop.

1.12 INN wiring shifted the S_AZ residue on the drawn core
----------------------------------------------------------

With the 7 um S_AZ dummy that cancelled the residue on the schematic (+2.6 mV at typical), the
extracted core read -11.8 mV at 7.4 um and the schematic -1.4 mV at 7.6 um. The drawn INN carries
64 fF of wiring (5 fF was estimated) and crosses the switch control tracks, so part of the
control edges couples onto INN. The dummy is now 5.6 um, which leaves +0.6 mV on the extracted
core. The schematic with this dummy reads 8 to 14 mV high in the dark. Shielding INN from the
control tracks in the layout would let the dummy return to its schematic size; that is not done.

1.13 Undecoupled cascode bias carried noise and memory
------------------------------------------------------

The noise estimate came out at 1.6 mV rms, most of it from VCN, and a test row held 1.2 mV apart
at fast_cold depending on whether a full-scale or a dark row came before it. VCN is a high
impedance replica node, and it reaches the compensation node through the NMOS cascodes both ways:
its leg's noise goes in, and the output's swing kicks it and recovers slowly. A 1 pF cap_cmim from
VCN to ground gives 1.07 mV and 0.26 mV, for 2 degrees of transfer margin at fast_cold.

1.14 Transfer margin thin at fast_cold
--------------------------------------

The extracted core gave 62.1 degrees of transfer margin at fast_cold, and 60.3 degrees in the
lowest of 16 mismatch samples there. The schematic gave 66.8 degrees. Adding the extracted wiring
capacitances to the schematic one group at a time showed no single culprit: 52 fF on D2 took 1.7
degrees, the coupling between F1 and F2 with their wiring 2.0, D1 to D2 1.7, CMP to D1 0.9 and
CMP to ground 0.4. A larger Cc alone (17.5 um) gave 67.5 degrees but moved the slow_hot crossover
from 35.8 to 31.8 MHz, and settling there follows the crossover by about 1 ns a step of 0.5 um.
The tail, the folded sources and Cc were therefore scaled together (45 uA tail, 40 uA sources,
which keep 17.5 uA in the cascodes, and an 18.5 um Cc), so that the second pole rises with Cc
while gm1/Cc stays near its old value. The extracted margin is 67.4 degrees at fast_cold and 66.1
degrees in the lowest of 16 samples, the slow_hot crossover 34.0 MHz, and the autozero margin
50.0 degrees at fast_cold. The pair was left at 20 um: a 25 um pair kept the slow_hot crossover
but took 4 degrees from the autozero margin at fast_cold.

1.15 Image lag after an overranged read
---------------------------------------

After a read with the column near ground, the next dark read came out 9.9 mV high at slow_hot.
The pixel reset lasted four cycles, and the column, which had to climb 1.29 V from ground behind
the photodiode, was still 42 mV short when MRST opened. The floating photodiode then followed
the column through MSF's gate capacitance and ended 16 mV above its reset level, which the next
row reads as signal. RST now opens at edge 26 instead of 24, so the reset lasts six cycles and
SHR six. The dark read after overrange is 2.0 mV at slow_hot and 1.35 mV at typical, and the
settling at slow_hot moved from 47.4 to 47.5 ns.

1.16 Cascode bias of the output branch at the fast, hot, low-supply crossing
----------------------------------------------------------------------------

VCP is now also set by a copy of the output branch (MR6, a copy of M6 at half its current density,
over MRD, two copies of MPC2), beside the existing leg. Both diodes pull up one node, and the
higher one takes the current, so the sign-off corners keep their VCP within 11 mV while at ff,
85 C, 1.08 V the new leg lifts VCP by 56 mV. Two earlier forms failed. A stack of an M6 copy over
an MPC2 copy in place of the old leg left MPC2 3.6 mV above pinch-off at slow_hot, because a diode
stack only gains the density difference of its two devices. Both diodes on one shared sink pulled
VCP down at slow_cold and left the mirror 55.8 mV. MRD's capacitance on VCP costs 0.2 degrees of
autozero margin at fast_cold.

1.17 Test-path gain match under mismatch
----------------------------------------

The test-path match of the first design was 0.160% at slow_hot on the nominal device and 0.099 to
0.316% over the first five of 8 mismatch samples there, the test path reading higher than the
pixel path. Three resizings of the followers were run with the same seeds:

=====================================  ========  ===============================  ===============
attempt                                nominal   samples                          worst sample
=====================================  ========  ===============================  ===============
MSF 8/0.45 um, MSEL 24/0.6 um (first)  0.160%    0.099 to 0.316% (5 of 8 run)     sample 4
MSF 10.7/0.6 um                        0.358%    0.289 to 0.382% (3 run)          sample 2
MSEL 48/0.6 um                         0.151%    0.067 to 0.267% (6 of 8 run)     sample 4
MSF 10.7/0.6 um and MSEL 48/0.6 um     0.252%    0.220 to 0.436% (5 run)          sample 4
=====================================  ========  ===============================  ===============

The longer MSF was run without retuning the bench photodiode's capacitor, so its larger gate
capacitance raised the floating gate's coupling, and the nominal match doubled. The wider MSEL
lowers its series drop and the drop's change with the level, which narrowed the nominal match and
the samples, and it is kept. Sample 4 stays 0.12 to 0.18% above the nominal device whatever MSF and
MSEL are, so most of the spread came from devices that no attempt changed. The samples were cut
short when the runs were stopped to free the machine for sign-off.

All four attempts ran with the four-cycle pixel reset. The six-cycle reset of section 1.15 removed
most of both the offset and the spread: the nominal match is 0.083% at typical and 0.014% at
slow_hot, and the 8 samples at slow_hot lie between 0.007 and 0.099% (sign-off run on a clean
clone, commit 7928504). The match is taken against the dark read after the test row, and that
read's signal level is the photodiode level left by the reset of the row before it. With the
short reset that level carried the column's unfinished climb, which depends on the pixel's own
devices (MRST's feedthrough among them), and so did the dark reference of the test gain. MSEL
stays at 48 um.

1.18 Two-point test-path match under mismatch at fast_cold
----------------------------------------------------------

With each gain a two-point slope of its own path (design review R31), the nominal match is 0.016%
at typical, 0.031% at slow_cold, 0.043% at slow_hot and 0.064% at fast_cold, so the 8-sample row
moved to fast_cold. There sample 4 reads 0.206% against 0.2%, while the same 8 samples stay within
0.148% at typical, 0.151% at slow_cold and 0.150% at slow_hot (runs of the testpath bench at
commit dafa409). Samples 3 and 4 are the worst at every corner, so most of the spread comes from
the mismatch of the two followers rather than from the corner. Three forms were run at fast_cold:

=========================================================  =================  ===========================
form                                                       worst of 8         run
=========================================================  =================  ===========================
MSEL 48 um in one finger, reset with every switch open     0.830% (seed 1)    testpath, commit 02025e2
MSEL 48 um in twelve fingers, parked reset                 0.217%             testpath, MSEL changed only
MSEL 24 um in six fingers, parked reset (the design)       0.206%             sign-off run, commit dafa409
=========================================================  =================  ===========================

In the first form the worst sample's INN still moved by 2 to 8 mV in the last 9 ns before the S_AZ
break in the rows whose column moves during SHS, so part of the miss there was autozero settling.
The wider row select lowers its series drop but does not narrow the spread, so the 24 um device
stays. The row stays open at fast_cold with 0.206%.

1.19 Gate pads of the drawn sink under the Metal1 minimum area
--------------------------------------------------------------

The first drawn column sink had 32 errors in Magic's DRC, all of them M1.d (Metal1 area under
0.09 um2). The kit's hv NMOS generator draws each poly contact pad 0.56 um wide and 0.16 um high,
which is 0.0896 um2, and only the pads that a wire joined had grown past the limit. The layout
script now widens every pad to 0.45 by 0.21 um, as the sampling core's script does, and the sink
has no DRC errors in Magic or in the kit's deck (sign-off run of the col_sink configuration).

1.20 S_AZ dummy sized again on the schematic
--------------------------------------------

The 5.6 um dummy of section 1.12 left the schematic 8.2 to 14.1 mV high in the dark, so the DDS
error row failed at typical and fast_cold. That width balanced the S_AZ charge against the drawn
INN's coupling to the control tracks, which follows VDDPIX while the channel charge follows
overdrive (design review R23). The core is to be redrawn with a grounded shield round INN, so the
dummy was sized on the schematic again, NMOS and PMOS together. The table gives the DDS error in mV
with its sign, the held output less VREF_OUT less the column swing, from channel runs on the
schematic at commit 8d22efb with only the dummy width changed.

==========  ========  =========  ========  =========
width, um   typical   slow_cold  slow_hot  fast_cold
==========  ========  =========  ========  =========
5.6         +10.65    +8.15      +8.48     +14.06
6.4         +5.58     +4.40      +4.82     +7.18
7.0         +1.58     +1.44      +1.95     +1.72
7.25        -0.13     +0.17      +0.72     -0.61
7.6         -2.56     -1.64      -1.04     -3.95
==========  ========  =========  ========  =========

The error falls by about 4.9 mV per um at the slow corners, 6.8 at typical and 9.3 at fast_cold,
so the corners spread apart on either side of the null. The dummy was first set to 7.25 um, which
centres the four corners between -0.61 and +0.72 mV. The dark reads all sit above VREF_OUT and fall as the
dummy widens, which also favours 7.25 um over 7 um. These are offset, testpath and overrange runs
on the schematic at the four corners.

================================  ===============  ===============
figure at the four corners        7.0 um           7.25 um
================================  ===============  ===============
offset, one run, mV               +2.71 to +3.42   +0.44 to +2.25
dark read after test, mV          2.70 to 3.24     0.42 to 2.04
dark read after overrange, mV     2.90 to 4.75     0.62 to 3.55
================================  ===============  ===============

In channel and overrange runs on the schematic at the crossing corners, the 7.25 um dummy leaves a
DDS error of -6.14 mV at ss_cold_pixel_high, where slow devices meet the high VDDPIX, and +2.69 mV
at ss_bcs. A 7 um dummy would centre corners and crossings together within 4.15 mV, but it leaves
4.75 mV of dark read after overrange at slow_hot against the 5 mV goal. The dark read after
overrange at the crossings is +5.31 mV at ff_hot_low, -5.43 mV at ss_cold_pixel_high, +5.68 mV at
ss_bcs and -1.63 mV at ff_wcs, so three crossings miss the goal. The spread between ss_bcs and
ss_cold_pixel_high is 11.1 mV, and the channel's slopes suggest that no dummy width brings both
within 5 mV.

On the redrawn core (section 10) the 7.25 um dummy left the drawn core's dark read after overrange
at 5.27 mV at fast_cold, and at 7.4 um at 6.69 mV, so there the residue grows with the dummy while
on the schematic it falls. The dummy is now 7.1 um, between the two nulls. Channel and overrange
runs at the four corners with 7.1 um give the figures below (signoff sim, --samples 0, with the
redrawn core extracted and with --schematic).

================================  ===============  ===============
figure at the four corners, mV    schematic        drawn core
================================  ===============  ===============
DDS error                         0.81 to 1.46     1.41 to 3.19
dark read after overrange         1.99 to 4.26     0.53 to 3.81
================================  ===============  ===============

2 Benches
=========

2.1 The kit's antenna diode leaks during the read
-------------------------------------------------

The dantenna card leaks 0.26 nA at 27 C and 0.86 nA at 85 C at 2.5 V reverse, through soft
breakdown terms that do not scale with area. On 20 fF that moves the photodiode by 13 to 43 uV/ns
through the transfer, which acts as the photocurrent that the benches must hold at zero, and it
stretched the slow_hot column run to 74 ns. The bench photodiode now takes the card's area
capacitance terms without the breakdown terms, plus a capacitor to make 20 fF at the reset level.

2.2 Reset from 0 V stalls the transient
---------------------------------------

The whole-channel transient stopped advancing (over 30 minutes) when the priming row reset a
photodiode that the operating point had left at 0 V. The benches now start the photodiode at the
reset level with .ic.

The stall comes from the kit's dantenna card (2 x 2 um), not from the reset itself. Near 0 V the
junction approaches forward bias, and the card's 700 ns transit time (tt) then gives it a large
diffusion charge. With tt set to zero the card runs, so that charge is what stops the time step.
The bench photodiode (section 2.1) has neither tt nor a series resistance, and the overrange bench,
which resets a photodiode that its exposure has left near ground, runs in about 2 minutes at every
corner. The runs are listed in the table below. Each is the overrange bench at typical with
method=gear and reltol=1e-4, bounded at 15 minutes, and the kit card replaces the bench junction
beside the same 12.2 fF capacitor.

=========================  ========================  ==================  =====================================
photodiode                 start                     at the bright read  result
=========================  ========================  ==================  =====================================
bench photodiode           .ic at 2.5 V              -16 mV              ran in 124 s
bench photodiode           operating point (27 mV)   -12 mV              ran in 115 s
kit card                   .ic at 2.5 V              (not reached)       timestep too small at 248 ns, during
                                                                         the exposure, on the junction's
                                                                         internal node
kit card                   operating point (9 mV)    (not reached)       no result in 15 minutes, stopped
kit card, tt = 0           .ic at 2.5 V              -2 mV               ran in 113 s
kit card, tt = 0           operating point (9 mV)    +1.5 mV             ran in 110 s
=========================  ========================  ==================  =====================================

The kit card ran with its series resistance in place once tt was zero, so a series resistance in
the bench junction would not have been the cure. The other remedies planned for the stall (a
smaller maximum step around the reset edge, an exposure that leaves the photodiode at 50 mV) were
not needed and were not run.

2.3 Operating-point servo latched
---------------------------------

The first DC servo in ota_loop settled with INN at 36 V, held there through the S_AZ junction. It
is now bounded to VCM +- 0.1 V, with a nodeset and a 1 GH choke.

2.4 Ideal sink pulled the column below ground
---------------------------------------------

A pixel bench with an ideal 100 uA sink and the row deselected at the operating point pulled the
column to -0.7 V and stalled. The bench starts in reset with the row selected, and uses col_sink.

2.5 Shared bias tree read as gain
---------------------------------

Three columns on one bias tree coupled their steps onto VB_COL through the sinks' gate capacitance,
and the follower gain read 0.90 instead of 0.83. Each column in the pixel bench has its own bias
tree.

2.6 Follower settling taken too early
-------------------------------------

Time constants taken 5 to 15 ns into the transfer came out negative, because the OTA is still
slewing then. They are taken at 20, 30 and 40 ns, with the leakage drift removed first.

2.7 Model bench read a failed gmin step as a failed deck
--------------------------------------------------------

The model bench stopped at slow_cold and slow_hot on "Dynamic gmin stepping failed", a warning
that every channel deck prints there before its transient starts from its own initial solution.
The bench now fails a deck only on an ngspice error, an interruption or a failed measure.

2.8 Loop gain of the drawn core levelled off at 38 dB
-----------------------------------------------------

The transfer loop gain of the drawn core read flat at 38.6 dB from 10 kHz to 300 kHz at typical,
where the schematic gives 72.8 dB at 10 kHz and rises towards the OTA's 84 dB. The OTA itself
still gives 85 dB inside the drawn core (407 in the first stage, 44.8 in the second, at 10 Hz).
The drawn core carries 2.2 fF of wiring between OUT and INN, plus the off S_AZ's own coupling,
which closes a second feedback path inside sc_core that the probe at the OTA output cannot
break. The same 2.2 fF added to the schematic gives a flat 46.8 dB. The crossover and margin are
not moved, and the charge ratio that the model bench measures includes the path. The loop plot
says so.

2.9 Split-length drain capacitance inflated through the master
--------------------------------------------------------------

The first split-length runs read drain capacitances several times too high (176 fF for the sink,
518 fF for the second-stage source at typical). The device's Cgd fed the drain signal back
through the diode master's 1/gm and the mirror ratio. The bench decouples the bias node.

2.10 Photodiode hold resistor lost to gmin
------------------------------------------

In the noise bench a 1 TOhm resistor holding the photodiode at its reset level lost against
ngspice's gmin, and the photodiode sat at 1.26 V instead of 2.52 V. A noiseless 1 GOhm resistor
(pole near 8 kHz, below the integrated band) holds it, and the photodiode capacitance comes from
the admittance.

2.11 Per-device noise totals from OSDI models
---------------------------------------------

ngspice's integrated noise totals for each device are wrong for the kit's PSP103 and r3_cmc
models, which load through OSDI, and some came out above the circuit's own total. The spectral
densities are right, so the noise bench integrates them itself.

2.12 One schematic offset sample stopped at its initial time point
------------------------------------------------------------------

In the schematic run for the datasheet's side-by-side table, mismatch sample 3 of the offset bench
stopped with "timestep too small" at VCM at the transient's initial time point, after the
operating point had failed. The other 29 samples ran, and all 30 ran on the extracted core in the
sign-off run. The cause was not investigated; the datasheet gives the schematic sigma over 29
samples.

2.13 Offset read at coarse steps
--------------------------------

Stepping the offset bench at 100 ps instead of 20 ps moved its output from 0.650 to 0.921 mV at
slow_hot, and a 10 ps run gave 0.613 mV, so even 20 ps had not converged on the switch charge.
The deck has no XSPICE device, which in the other decks sets trtol to 1, and the default trtol of
7 let the solver step across the switch edges. With trtol = 1 it gives 0.672 mV at 100 ps and
0.668 mV at 50 ps, and runs in half the time of the old 20 ps deck. The linearity and overrange
benches, whose decks already run at trtol = 1, moved by 0.00003% and 0.02 mV at 100 ps.

2.14 Replica gain deck lost its figures between analyses
--------------------------------------------------------

The first runs of the replica gain deck printed no figures. The deck chose the figure names with
an if on the words dark and full, which ngspice's if cannot compare, and the supply level kept
from the operating point vanished when the first AC analysis opened a new plot. The deck now
loops over the two gate levels as numbers, and makes its bookkeeping vectors in the const plot
before the first analysis, as in section 3.5.

3 Logic and flow
================

3.1 ref is a keyword
--------------------

The sequencer port ref is a SystemVerilog keyword. The port is the escaped identifier \\ref, which
Yosys, the stock flow and VPI all see as ref.

3.2 Co-simulation run twice
---------------------------

A smoke deck with a .tran line and a run command in its control block ran the transient twice; the
second start of d_cosim was refused by Icarus and voided the run. Every deck has its single tran
inside the control block.

3.3 Chip-level density rules on the block
-----------------------------------------

The stock flow's DRC deck flags chip-wide density rules (800 um windows) on the small sequencer
block, and fill did not clear them. The flow script counts routing violations and the kit's main
and maximal decks without the density rules, as sign-off DRC does by default.

3.4 Icarus and real-number code
-------------------------------

Icarus compared a string case item as a vector of the wrong width at run time and an associative
array of flags did not elaborate, so the model's parameter reader uses if statements and a fixed
array. The model testbench printed a held output at time 0, because hold going from x to 0 is a
falling edge; it waits for hold to rise first.

3.5 ngspice control language
----------------------------

ngspice read ota_loop_$level.txt as the variable level.txt, strcat returned empty strings and
${name} was not expanded, so file and figure names are built from whole variables. let const.x
does not create a vector, so each bookkeeping vector is made before the first analysis. meas
takes a vector, not an expression such as mag(loop). Noise plot names shift with earlier
analyses, so the noise deck steps back with setplot previous.

3.6 Sequencer power over its budget
-----------------------------------

With the activity of the logic bench run on the routed netlist, the sequencer drew 0.412 mW at
typical against the 0.35 mW of its row, 0.305 mW of it in the flip-flops, mostly their clock pins.
An activity file from the RTL bench names only the ports, so every internal net read as idle and
the figure came out near a default toggle rate (0.33 mW). Three attempts were run through the
flow bench, each with the outputs unchanged edge for edge:

=================================================  ========  ===========  ==========  =============
attempt                                            total     flip-flops   clock tree  slack slow
=================================================  ========  ===========  ==========  =============
one clock gate on the switch controls and flags    0.357 mW  0.201 mW     0.107 mW    0.271 ns
the same, clock tree of sg13g2_buf_1 only          0.307 mW  0.199 mW     0.060 mW    0.258 ns
a second gate on the upper counter bits            0.301 mW  0.164 mW     0.082 mW    0.253 ns
=================================================  ========  ===========  ==========  =============

The gate passes only the 17 edges of the row on which a switch control or the row kind moves. The
stock clock tree treated the gated branch as its own tree and balanced it with strong buffers,
which ate most of the first saving until the tree was limited to the smallest buffer. The second
gate saves 6 uW net, because its enable toggles every cycle. The last form is the design; the
first-row flag is taken from S_AZ, which is closed at a row start only after reset.

3.7 The operating point saw every switch open
---------------------------------------------

Every channel deck reached its operating point only through ngspice's transient fallback. With all
sequencer outputs low in reset, INN and the Cf plate had no DC path, and the photodiode was held
only by a reverse junction and MRST's leakage. Holding the photodiode at its reset level alone did
not help, and closing S_AZ alone did. Reset now parks the stage with S_AZ, S_REF and Cx closed and
the pixel in reset. d_cosim still gives zeros at the operating point, before the logic first runs,
so the outputs that are high in reset leave the wrapper inverted and XSPICE inverters restore
them, with buffers of the same 50 ps on the other outputs. Four of 32 test-path mismatch samples
still fell back, because the replica gate floated with both test gates open, so LVL_HI is also on
in reset. The decks now converge by gmin or source stepping.

4 Column time constant before the OTA was tuned
===============================================

One transient of the pixel, the 2 pF column, col_sink, bias_tree and sc_core through one full read
was run at slow_hot before the OTA was tuned (bench column_settle). The column's tail time constant
was 8.9 ns against the 6.5 ns budget, and the output settled to 0.5 mV in 74 ns with the leaking
junction (51.7 ns with a leak-free one). The same run gave 6.1 ns at typical, 6.3 ns at slow_cold
and 5.7 ns at fast_cold. An ideal 100 uA sink gave 8.6 ns, so the excess is in the transfer loop
rather than the follower.

5 DC gain below 66 dB
=====================

The OTA gives 50.5 to 59.6 dB over 0.3 to 0.8 V output across the corners, against 66 dB. The worst
point is 0.8 V output at 1.08 V, where the second-stage PMOS has only 0.28 V across it, and the
second-stage composite source (Leq 1.5 um) has an Early voltage near 6 V, which caps that stage at
30 to 34 dB. The lv NMOS gives gm/gds of about 20 at L = 0.5 um and 26 at 1 um with 0.3 V across it.
Three attempts were recorded:

1. Input pair length 1, 2, 3 and 5 um: +1.5, +3 and +4 dB (typical 61 to 63 dB), but the larger
   input capacitance lowered the mirror pole and the phase margins.
2. Second-stage PMOS of 200 to 400 um at 1 to 2 um length: about +2 dB, with its gate capacitance
   pulling the second pole down.
3. Wider mirror and source stacks: under 0.5 dB.

These attempts were on the plain two-stage OTA. The folded-cascode first stage of the reviewed
architecture (design review, R13 to R18) gives 80.0 dB at slow_hot and 83.9 to 85.1 dB at the other
corners, so the row and its 76 dB stretch row are met on the schematic.

6 Headroom at the fast, hot, 1.08 V crossing
=============================================

At ff transistors, 85 C, 1.08 V and 2.97 V (ff_hot_low, `make crossings`) the output-side PMOS
cascode sits 38 mV and the diode-side NMOS cascode 17 mV short of pinch-off, against the headroom
goal of 60 mV, while the four sign-off corners keep 62.9 mV or more. The first-stage output D2 sits
at VDD less the second-stage PMOS's Vsg, which falls at ff and hot, while the mirror node D1 falls
with the NMOS threshold, so the two drains part by more than the window that the cascodes leave.
Three attempts were run with ota_dc at the four sign-off corners and ff_hot_low:

1. Second-stage PMOS M6 of 128 um instead of 160 um, to lower D2: ff_hot_low -23.7 mV, but slow_hot
   falls from 62.9 to 50.3 mV.
2. M6 of 104 um: ff_hot_low -17.1 mV, slow_hot 34.7 mV.
3. Mirror devices of 1.5 um instead of 2 um, to raise D1: ff_hot_low unchanged (-38.1 mV), and the
   sign-off corners fall to 8.7 to 38.3 mV.

Each step that helps the crossing takes the same amount from slow_hot, so the design keeps its
sizes, and the goal stays missed at that crossing with -38.1 mV. The DC gain there is 71.2 dB,
above the 66 dB row.

The VCP replica of section 1.16 (design review R21) then lifted MPC2 out of pinch-off there, and
the gain rose from 71.2 to 76.5 dB. The least margin at the crossing is now the diode-side NMOS
cascode MNC1, at -27.8 mV on the final design. D2 sits 0.354 V below VDD, and MP2 and MPC2 each
need about 0.16 V of vdsat, so they share 31 mV above pinch-off whatever VCP is, while MNC1 and
the mirror share 39 mV whatever VCN is. Four bias-tree forms were run at that crossing:

========================================  ==================  ===========  ====================
form                                      ff_hot_low margin   ff gain      least sign-off margin
========================================  ==================  ===========  ====================
replica stack alone                       -20.2 mV (MPC2)     not read     3.6 mV, slow_hot
two diodes on one sink                    -25.9 mV (MNC1)     76.26 dB     55.8 mV, slow_cold
M6 copy on its own sink, MR6 10 um        -22.2 mV (MNC1)     75.14 dB     62.9 mV, slow_cold
M6 copy on its own sink, MR6 16 um        -24.7 mV (MNC1)     76.02 dB     62.9 mV, slow_cold
========================================  ==================  ===========  ====================

The last form is the design (before the OTA change of section 1.14, which moved the crossing to
-27.8 mV). The goal needs more room under D2, which only M6's size or current can give, and stays
open at that crossing.

7 CI time over 30 minutes
=========================

A second clean-clone run of .ci/run on the same design took 1969 s against 1649 s for the first,
with the model bench's four corners in the fault stage taking about 6 minutes of it. The model
bench's two transients now step at 100 ps instead of 20 ps; its held outputs move by 0.01 mV and
the bench takes 2.0 instead of 5 minutes a corner.

8 Settling within 40 ns at slow_hot
===================================

The held output settles in 47.4 ns at slow_hot (48.8 ns after the compensation change of section
1.14), against the 40 ns goal of the settling stretch row. The transient shows the column, not the
OTA, setting the tail. S_COL's close shares Cin's charge with the 2 pF column, which drops by about
42 mV and recovers with a 7.8 ns time constant, the floating-gate follower's (its photodiode
follows the source). The OTA lags the column by a factor of about 1.9 in error. Reaching 40 ns
needs a column time constant near 6.6 ns, about 40% more sink current. Three attempts were run
with the channel bench at slow_hot:

========================================  ==========  ========================================
attempt                                   settling    cost
========================================  ==========  ========================================
sink of 120 uA (twelve stacks)            45.1 ns     0.89 mW at typical against 0.9 mW
MSEL of 48 um                             47.1 ns     pixel area
Cc of 15 um, a faster OTA (schematic)     43.6 ns     transfer margin 60.6 deg at fast_cold
========================================  ==========  ========================================

With the parked reset and the row selects of 24 um in six fingers the design settles in 48.3 ns
at slow_hot, and 48 um in twelve fingers gives 47.7 ns. The schematic gives 45.7 ns with the first
Cc, so the faster OTA gains 2.1 ns but leaves the
schematic at the 60 degree row and the extracted core below it. The goal stays open. A sink fast
enough for it would exceed the power row at typical.

9 Drawn pixel and test mux
==========================

9.1 A generator cell took the top cell's place
----------------------------------------------

The first pixel GDS and LEF had a generator cell, not pixel3t, as their top cell. The placing
procedure took its parent's name from cellname list self, which after getcell names the selected
instance's cell, and loaded that cell in place of the parent. The procedure now reads cellname
list window and clears the selection after every placement.

9.2 The follower landed 0.095 um off its gate bars
--------------------------------------------------

Magic's findlabel found nothing in the first of two generator cells once the second was made, so
the follower was placed at its poly centre instead of its diffusion centre. The gate bars then
missed the gate contact pads by 0.095 um, which showed as Metal1 area errors on the pads. The
follower now reads each cell's labels as soon as that cell is made.

9.3 Design rules of the first pixel
-----------------------------------

Magic's DRC found 32 errors in the first pixel, then 15 and 3 as they were mended. The n-well
held its thick-oxide n-tap by less than the 0.62 um of NW.e1, and a one-cut tap that met the
enclosure fell under the diffusion area of Act.d. The Metal2 pads of the via stacks were under
the 0.144 um2 of M2.d, and the PD and VRST wires ran 0.13 um past MRST's contact pads to within
0.15 um of its gate pad (M1.b). The tap now has two cuts and the full well enclosure, MRST sits
0.06 um higher to keep the well 0.62 um from the follower, every via stack has a 0.5 um Metal2
pad, and the wires stop at the pad edges.

9.4 Pixel boundary not tileable
-------------------------------

The first pixel boundary was the extent of its shapes, 6.785 um high, which put one pixel's
n-well 0.505 um from the follower diffusion of the pixel above, against 0.62 um. The boundary now
leaves 0.31 um on each side of that pair, and a 3 x 3 array of the pixel at its 9.36 um by 6.90 um
pitch has no errors in Magic's DRC.

10 Redrawn sampling core
========================

The figures in this section come from `signoff extract` of each drawn form and from single runs of
the channel bench at slow_hot and of the ota_loop bench, all on the extracted core.

10.1 Design rules of the compact array
--------------------------------------

The first compact array had 15 DRC errors in Magic. Magic flagged the Via4 cuts of the straps
placed 3.0 um from the unit centre under MIM.i (Via4 on the MIM bottom plate), the TopMetal1 spine
of INN came 1.38 um from the dummies' MIM contacts, which Magic draws with TopMetal1 over them
(TM1.b, 1.64 um), and the Metal5 ring sat 0.4 um from the dummy plates, which are wider than 10 um
(M5.f, 0.6 um). The straps now sit 2.5 um from the unit centre, as in the former core, the gap
between the rows is 3.4 um and the ring 1.2 um from the plates. Later the stacked
vias of the OUT risers and of the unit straps left Metal2 and Metal4 pads of 0.09 um2 (M2.d, M4.d),
which are now drawn 0.4 um wide.

10.2 Long tracks on the OTA's inner nodes cost autozero margin
--------------------------------------------------------------

With every track run out to the bank at the left, the lines grew to twice their former width and
the folded nodes F1 and F2 carried 77 and 73 fF of wiring (59 and 55 fF before). The autozero phase
margin at fast_cold fell from 49.6 to 44.7 degrees, under its 45 degree goal. The inner nodes of
the OTA now get a spine among their own stubs, and a net that lives in one channel is joined by its
track alone. F1, F2, D1 and D2 carry 32, 34, 28 and 40 fF, and the margins at fast_cold are 71.2
and 50.6 degrees.

10.3 Port spines to the top edge loaded the switch controls
-----------------------------------------------------------

Every port spine ran to the top edge beside the array, so the switch controls carried 28 to 39 fF
of wiring where the former core had 9 to 21 fF, and the faster or slower control edges move the
S_AZ residue. The spines now end at their last track, and the pins sit there on Metal4 in the
bank. The controls carry 8 to 21 fF.

10.4 Straps under the other units' plates coupled Cin to Cf
-----------------------------------------------------------

The first array had three 1 um Metal4 straps under each row, each passing under the plates of the
other nets, and the COLP and CFP spines ran side by side. Cin's and Cf's bottom plates coupled by
34 fF (17 fF in the former core), and the channel settled 2 ns later at slow_hot (49.7 ns against
47.7 ns on the former core). A run with the wiring of COLP and CFP removed from the extracted
netlist settled in 46.9 ns. The straps are now 0.3 um Metal3, under two metal levels of the plates,
and a VSS spine runs between the COLP and CFP spines. The coupling is 11.9 fF.

10.5 A shield spine that ended short
------------------------------------

When the port spines were shortened, the VSS spine on INN's inner side ended at the array's ring,
16 um below INN's top, and INN's coupling to the CFP spine rose from 5.3 to 6.6 fF, a gain error of
0.34% between the bottom-plate nets. The shield spine now runs 1.5 um past INN's top.

10.6 INN's TopVia1 pad beside the VSS patch
-------------------------------------------

The VSS Metal5 patch under INN's TopMetal1 run began at the edge of CFC's spine, 0.23 um from
INN's 1.64 um TopVia1 pad along 1.64 um of its side. Beside a line wider than 0.39 um the kit asks
0.24 um over a run of more than 1.0 um (M5.e); Magic's rules and the kit's KLayout deck, run with
its full rule set, reported none. The patch now begins 0.24 um from the pad and leaves the outer
10 nm of CFC's spine uncovered. On the extracted core INN's coupling to CFC rose from 2.406 to
2.407 fF and the 1x strap gain error went from -0.0038 to -0.0040% (couplings bench of
`signoff run signoff/sc_core.toml`, before and after the change).

11 Gain-of-two switches
=======================

The figures in this section come from `signoff extract` of each drawn form of the sampling core with
the gain-select gates, the split Cc and Ccx, read with the couplings bench, and from Magic's and
KLayout's DRC of each form.

11.1 The switch line outgrew the array
--------------------------------------

Drawn as eight more single-finger devices, the four new transmission gates would have run the
switch line to about 91 um by the generator cells' widths, against the 70 um of the capacitor array above it. The two gates on
each of CXP, CFC and CCP are now one two-finger device that shares that node's diffusion, Cx's
gates included, and the line ends at 69.8 um, inside the array's width.

11.2 Six more spines and tracks over the area goal
--------------------------------------------------

The new ports, CFC and CCP add six spines to the bank, 3.6 um of width, and six tracks to the
switch line, 3.6 um of height. At that pitch the core would have come to about 90.95 x 135.3 um,
or 12,300 um2 against the 12,000 um2 goal. The array's ring now starts 0.5 um above the switches, so the
dummy row lies over their gate channel, which holds nothing above Metal3. The core is 90.95 x
126.55 um, 11,510 um2.

11.3 Design rules of the capacitor leads
----------------------------------------

Ccx stands at the left edge, and Cx's and Cc's leads pass above it. With Cx's two leads 1.3 um
apart, its top-plate via came 0.23 um from its own bottom-plate lead (M5.e, 0.24 um); they are now
1.4 um apart. A trial with Ccx at 12.1 um, the largest size the lead may still choose, lifted Cx's
top lead off its own TopMetal1 and left a 0.33 um gap (TM1.b). Cx and Cc now rise with their leads,
and Ccx at 9.1, 10.6 and 12.1 um passes Magic's DRC, and at 12.1 um the kit's deck too.

11.4 Strap coupling per unit
----------------------------

With the C units' straps on CFC, INN's coupling per unit came out unequal. Cin had one strap a row
for its two units there, and a strap near INN's spine between the rows took about 0.2 fF more than
one on the far side of its row. Each unit now has its own strap, on the side of its row away from
INN's spine, and the two outer straps of a row, which take the most coupling, are Cin's. Four
straps a row 0.8 um apart put Cin's straps beside Cf's, so a VSS strap now runs inside each Cin
strap.

=============================================== ===================== ======== ========= =========
form                                            INN per unit, A / B   COLP to  1x error  2x error
                                                / C, fF               Cf, fF
=============================================== ===================== ======== ========= =========
before the gain switches, Cf as one net         1.184 / 1.243         11.9     -0.0473%  none
three straps a row, C units on CFC              1.184 / 1.202 / 1.306 11.9     -0.0560%  -0.0146%
a strap a unit in column order, 0.8 um apart    1.190 / 1.200 / 1.204 27.6     -0.0098%  -0.0084%
a strap a unit, Cin's side by side              1.137 / 1.253 / 1.256 18.5     -0.0939%  -0.0926%
a strap a unit, Cin's outermost, VSS straps     1.200 / 1.200 / 1.204 9.2      -0.0016%  -0.0002%
=============================================== ===================== ======== ========= =========

The last form is the design. Its VSS straps and the CFC spine raise the wiring of the 1x feedback
node, CFP and CFC together, from 68.7 to 99.1 fF, most of it to VSS.

11.5 CFC's track beside the compensation nodes
----------------------------------------------

With the gain-select gates at the end of the switch line, CFC's track ran between CXP's and CCP's
and coupled 7.2 and 8.7 fF to them, a path from the feedback node to Cc's nodes. The gates now stand
before S_REF, so that CFC's track runs between CFP's and VREF_OUT's, and CFC couples under
0.01 fF to CXP or CCP.

11.6 The gain-select gates moved the 1x offset
----------------------------------------------

With the gain-select gates and Ccx's gates in the schematic core, the one-run offset of the 1x
offset bench at typical rose from 2.23 to 3.96 mV, and the 1x DDS error of the schematic channel
from 1.46 to 2.61 mV at slow_hot and from 0.81 to 2.38 mV at fast_cold. Runs of the offset bench on
scratch copies of the schematic divided the shift: with the C units joined straight to CFP and
both gain-select gates left on a stub, 3.20 mV; with both gates gone as well, 2.45 mV; with Ccx's
two gates gone instead, 3.61 mV. Neither set of gates is on INN, so the path by which they move
the held charge was not found. On the drawn blocks the one-run offset fell instead, from -3.92 to
-2.36 mV at its worst corner, and every 1x row and goal still holds (section 4.4 of the
datasheet). The S_AZ dummy, sized in section 1.20 for the core without the gates, was not swept
again, and the shift stays as an open observation. With the sequencer's fix of section 11.7 the
schematics' dark read after overrange is 5.53 mV at slow_hot, over the 5 mV goal (4.26 mV before
the gates); the drawn blocks, on which the goal is judged, read 0.16 to 2.49 mV.

11.7 The first 2x row after a 1x row held apart
-----------------------------------------------

In the first sign-off run with the gain of two, the 2x test-path match read 0.82% at fast_cold
and the model's 2x read disagreed by 5.0 mV there, while both held on the schematic core. Each of
those benches reads the pixel in the first 2x row after the 1x priming row, and a three-row copy
of the 2x channel bench with two dark 2x reads (fast_cold, drawn core) held the first 4.7 mV apart
from the second. Only a row after a 2x row gets Ccx back on CMP at edge 1, and that return kicks
the compensation node while the loop is open, which SHS does not wholly undo. Every row but the
first after reset now takes Ccx out at edge 0 and returns it at edge 1, so each row sees the same
kick. The two dark reads then held 0.95 mV apart, the 2x test-path match at fast_cold fell to
0.058% and the model's 2x agreement there to 0.32 mV. A smaller part remains where the C units
move at edge 0: in the 2x linearity bench the first 2x row after a 1x read of 0.25 V holds 0.7 mV
off the line at slow_cold, which the nonlinearity (0.071%) and gain-ratio (0.378%) rows absorb.

12 Repairs of the gain-of-two review
====================================

12.1 The S_AZ charge followed the pixel supply
----------------------------------------------

S_AZ and its dummy were hv transmission gates swung from 0 to VDDPIX, so the channel and overlap
charge that they left on INN moved with the pixel supply, and the gain of two doubled it at the
output. The 2x DDS error on the drawn core reached 18.0 mV at ss, -20 C, 1.08 V and 3.63 V against
the 10 mV row, and no single dummy width held both ends of VDDPIX. S_AZ is the one switch on INN,
so it alone became a 1.2 V transmission gate driven 0 to VDD straight from its phase driver, with
no level shifter. Its charge then follows VDD, whose ends are the sign-off corners.

12.2 An even transmission gate spread the offset over the corners
-----------------------------------------------------------------

The first 1.2 V gate had an 8 um NMOS and a 16 um PMOS, with a half-size dummy. With INN at VCM
(0.65 V) the NMOS is off at VDD = 1.08 V and conducts at 1.32 V, so its channel charge rose with
VDD, and the one-run offset on the schematic read +4.15, +1.58, +2.13 and +8.14 mV at typical,
slow_cold, slow_hot and fast_cold, a spread of 6.6 mV that would be 13 mV in 2x. Runs of the
offset and loop benches on the schematic at the four corners, with the dummy at half of each
device, gave:

============================ ================== ================== ======================
S_AZ NMOS / PMOS, um         offset, mV         spread, mV         autozero margin at
                                                                   fast_cold, deg
============================ ================== ================== ======================
hv gate, 8 / 8 (before)      see section 1.20   follows VDDPIX     57.3
8 / 16                       +1.58 to +8.14     6.56               56.8
2 / 16                       +1.55 to +3.42     1.87               54.5
0.15 / 16                    +1.37 to +2.30     0.93               53.4
2 / 32                       +1.65 to +4.53     2.88               56.1
0.5 / 32, dummy 0.5 / 16     +1.07 to +2.34     1.27               55.8
============================ ================== ================== ======================

The PMOS carries the current at the slow corners, where the NMOS is off, and sets the on-resistance
that the autozero loop sees at fast_cold, so it is four 8 um fingers. The NMOS is kept small, as
the last line; the dummy was then sized on the drawn core in both gains (datasheet, section 4.4).

12.3 HOLD fell with the next row's first switches
-------------------------------------------------

HOLD fell at edge 0, on the edge where S_FB opens and Cc's switched part leaves CMP through its
driver and shifter, while HOLD itself has neither. In the 2x channel bench at typical OUT moved
22.6 mV within 2 ns of HOLD's fall, so an ADC whose sampling switch opens a little after HOLD
would read a kicked level. HOLD now falls at edge 49, one cycle before anything in the next row
moves, and the channel benches hold OUT's largest move in the 2 ns after HOLD's fall to 0.25 mV in
each gain.

12.4 CI time with the gain of two
---------------------------------

signoff gives each planted fault an equal share of its cores and runs a fault's corners one after
another. The switched-unit fault was caught by the 2x gain-ratio row, whose linearity bench takes
about 200 s a corner, so at one job a core its four corners ran for about 13 minutes after the
spec stage, and at 20 jobs the spec stage itself slowed from 1396 to 1740 s. The same fault raises
the 2x feedback factor by half and takes the 2x transfer margin to 54.0 deg at fast_cold on the
schematic, so it is now held by that row, whose AC bench takes seconds, and the channel's run is
back at one job a core.
