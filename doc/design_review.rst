.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings and what covers them
.. ----------------------------------------------------------------------------

=====================
Design review record
=====================

1 Findings
==========

The architecture was reviewed before design work by reviewers who had no part in it. The table below
lists each finding with its failing case, its severity, the fix taken and the test or run that
covers it. R12 comes from a second review of the architecture, and R13 to R18 from a review of the
cascoded OTA that replaced the plain two-stage OTA. R19 was found in simulation after that review,
and R20 in the noise estimate. R21 to R24 come from a review of the drawn core, and R23 was closed by the
redrawn core. R25 to R29 come from the review of the plan's modes and drawn blocks. R27 was closed
by the same redrawn core, R25 and R26 by the gain of two, and R28 and R29 belong to the standby
mode, which is not built yet. R30 to R35 come from a review of the
margins landing, whose figures the reviewer checked with runs of its own, and R36 to R41 from a
review of the gain-of-two landing, two of whose figures were measured on a clean clone of it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A unity-gain sweep moves the OTA input common mode with the output, so the pair runs out
       of headroom and the DC gain reads far below 66 dB although the real stage holds its
       input at VCM.
     - Serious
     - INP at VCM, OUT swept 0.3 V to 0.8 V by an inverting loop of equal rhigh resistors,
       gain taken as dVout/d(VINN - VINP) with the 1 pF load.
     - ota_dc at all four corners.
   * - R2
     - S_COL opening at HOLD injects 2 to 4 mV into the held output 71 ns after the transfer
       edge.
     - Serious
     - S_COL stays closed from XFER through HOLD until the next row's S_FB break. Settling is
       taken against the output at the end of HOLD.
     - channel (settle_ns) at all corners; sequencer logic bench, rule 2.
   * - R3
     - 1.2 V transmission gates have no overdrive at slow corners, which puts switch poles
       inside the loop.
     - Serious
     - S_AZ, S_REF and S_FB are sg13_hv transmission gates switched 0 V to VDDPIX, with a
       half-size dummy on INN for S_AZ.
     - ota_loop and linearity at slow_cold.
   * - R4
     - The photodiode floats during XFER, so the column time constant is about twice the
       budget at slow_hot with a 60 uA sink.
     - Serious
     - 100 uA sink, MSF near 8/0.45 um, MSEL twice MSF's width, a 20 fF photodiode in the
       benches.
     - A column and sc_core transient at slow_hot before the OTA was tuned (Design failures, section 4);
       channel settle_ns at all corners.
   * - R5
     - The autozero loop (beta = 1, about 2.15 pF) has 30 to 35 degrees of phase margin.
     - Serious
     - Compensation for beta = 1; pm_az_deg printed at every corner against a project goal of
       45 degrees.
     - ota_loop (pm_az_deg) at every corner.
   * - R6
     - LVL_LO opening one edge before the S_AZ break leaves the replica gate holding the test
       gate's turn-off charge, 16 to 19 mV.
     - Serious
     - LVL_LO and REP_SEL stay on until the column-off edge (rule 4).
     - testpath at every corner; sequencer logic bench, rule 4.
   * - R7
     - A photocurrent during the read slows settling and ties the reset level to the signal;
       the first rows after reset read an undefined photodiode.
     - Serious
     - Benches expose with a pulse that ends before SHS; the sequencer runs a priming row after
       rst_n and keeps resetting the pixel in test mode.
     - channel and testpath (priming row, then the judged read); sequencer logic bench.
   * - R8
     - VTH = VRST ignores the reset feedthrough, which uses 0.17% to 0.3% of the gain-match
       limit.
     - Minor
     - 20 fF photodiode, feedthrough below 30 mV, VTH set to the typical reset level that the
       datasheet states.
     - testpath at every corner.
   * - R9
     - The fast corner applies 3.63 V across hv devices rated for 3.3 V.
     - Minor
     - Stated as a condition of use in the datasheet. No row depends on it.
     - None (a stated condition).
   * - R10
     - The noise estimate misses the pixel reset kT/C and the OTA noise sampled at the S_AZ
       break.
     - Minor
     - Four reported terms.
     - Noise bench (make noise) at every corner: 0.92 to 1.08 mV rms in all, an estimate from
       .noise plus kT/C. The term held at the S_AZ break is the largest (see R20).
   * - R11
     - About 45 whole-channel runs come near the CI time limit on two cores.
     - Minor
     - The offset samples run on a reduced circuit with PWL phases for two rows.
     - offset bench; CI wall time recorded in the README.
   * - R12
     - In test mode the pixel is reset with MSEL off, so the follower source floats up. The
       first pixel row after test mode samples a level lowered by MSF's overdrive through Cgs,
       about 20% of full scale in the dark.
     - Serious
     - After test mode the sequencer runs one priming pixel row, hold low, with the pixel
       selected through its reset.
     - testpath ends with a dark pixel read after a test row; dark_after_test_mv is a project
       goal of at most 10 mV at every corner.
   * - R13
     - A telescopic stage has no room at slow_hot. D2 sits at 0.51 to 0.55 V against about
       0.58 V that the stack needs, so the NMOS cascode sits at its knee and the gain falls to
       about 62 dB.
     - Serious
     - The first stage is a folded cascode, whose pair drains sit near 0.85 V. ota_dc prints
       headroom_min_mv beside gain_min_db.
     - ota_dc at every corner (gain and headroom); headroom_min_mv is a project goal of at least
       60 mV.
   * - R14
     - A VSS-referenced cascode bias cannot follow the tail, which follows VCM, so the pair of a
       telescopic stage loses 6 to 9 dB at the fast, hot, 1.08 V crossing.
     - Serious
     - The folded stage removes the case. VCN biases the mirror's cascode, which is referenced
       to VSS like the mirror.
     - ota_dc at every corner and at the crossings.
   * - R15
     - A composite load biased at its pinch-off gives about 38 dB from the first stage at
       slow_hot, and a budget worked with cold figures claims 5 dB too much.
     - Serious
     - Each cascode gate comes from a replica of the device it protects (VBP, VCP and VCN legs
       in bias_tree). The budget is worked at slow_hot.
     - ota_dc at slow_hot: 80.0 dB and 62.9 mV of least margin on the schematic. At the fast,
       hot, 1.08 V crossing the margin is -38 mV (listed as open).
   * - R16
     - A cascode bias from a 3.3 V leg cannot follow VDD and starves the PMOS cascodes at
       slow_cold.
     - Serious
     - VBP and VCP hang from VDD as replica stacks pulled by lv NMOS mirrors of VBN.
     - ota_dc and ota_loop at slow_cold and at the slow, cold, 1.08 V with 3.63 V crossing.
   * - R17
     - A larger Miller Cc for the autozero loop slows the transfer beyond the settling budget.
     - Minor
     - Cascode compensation (Cc into the output-side NMOS cascode source), with Cx switched onto
       the same node during SHS alone (R19).
     - ota_loop (pm_deg, pm_az_deg) and channel (settle_ns) at every corner.
   * - R18
     - Under the cascode a one-device first-stage load moves the gain by 2 dB or less, so no row
       catches it.
     - Minor
     - The planted one-device slip goes into the second-stage composite source.
     - Fault second_stage_source, planted twice. The project row on the model's OTA gain (at
       least 76 dB) catches it with 73.4 dB at slow_hot. The dc_gain row does not, because the
       same 73.4 dB is above its 66 dB. That entry stays as a listed miss in signoff/pending.
   * - R19
     - With cascode compensation alone the composite mirror pole (near 130 MHz) and the fold
       nodes sit under the 100 MHz crossover of the beta = 1 loop: autozero margin 14 to 30
       degrees, transfer 56 to 68 degrees.
     - Serious
     - Cx of about 294 fF joins Cc on the compensation node (CMP, brought out of ota2s) while
       S_REF is closed, through an hv transmission gate on two new sc_core enables (CX, CX_B)
       that the channel drives with S_REF's phase. A second gate shorts Cx while it is out of
       the loop.
     - ota_loop at every corner: autozero 54.3 to 67.3 degrees, transfer 64.0 to 73.0 degrees
       on the extracted core.
   * - R20
     - VCN has no decoupling. Its replica leg's noise reaches the compensation node CMP through
       the NMOS cascodes and sets most of the 1.61 mV rms noise estimate at typical, and its slow
       recovery from the output's swing makes a test row hold 1.2 mV apart after a full-scale
       row and after a dark row at fast_cold.
     - Minor
     - A 1 pF cap_cmim from VCN to ground in bias_tree. In the runs that decided it, the
       estimate fell to 1.07 mV at typical and the row-to-row difference to 0.26 mV at
       fast_cold, while the transfer margin at fast_cold fell from 64.0 to 62.1 degrees and the
       autozero margin from 54.3 to 49.8 degrees.
     - Noise bench (make noise); ota_loop and testpath at every corner.

   * - R21
     - At ff, 85 C, 1.08 V and 2.97 V, D2 follows M6's source-gate drop, which VCP does not
       track, so the output-side PMOS cascode sits 38 mV inside pinch-off and the OTA gain falls
       to 71.2 dB.
     - Serious
     - VCP also from a copy of the output branch (MR6, a copy of M6, over MRD, two copies of
       MPC2) beside the existing leg. MPC2 now keeps 7 mV and the gain is 76.5 dB there. The
       headroom goal stays missed at that crossing (-27.8 mV, now on the diode-side NMOS
       cascode), as Design failures, section 6 explains.
     - ota_dc at every corner and at the four crossings (benches/crossings.toml); startup
       bench at slow_cold and fast_cold.
   * - R22
     - S_AZ closed at edge 5 and Cx joined with S_REF at edge 6, so for one cycle of every row
       the beta = 1 loop ran on Cc alone, entered from a rail.
     - Serious
     - Cx has its own sequencer output, which closes on S_AZ's edge and opens on S_REF's, and
       its own phase driver and level shifter in the channel.
     - Sequencer bench (Cx closed whenever S_AZ is, never with S_FB, out only after S_AZ) with
       two planted cases; ota_loop holds Cx in its autozero case; channel and offset benches.
   * - R23
     - The S_AZ residue was cancelled against wiring: the dummy was shrunk to 5.6 um to cancel
       INN's coupling to the control tracks, which scales with VDDPIX while the channel charge
       scales with overdrive, so the schematic missed the DDS error row (10.6 to 14.1 mV).
     - Serious
     - The core is redrawn with INN between VSS spines and VSS tracks and off every control
       track (1.30 fF to the nine controls in all), and the dummy is 7.1 um, between the nulls of
       the schematic and the drawn core (Design failures, sections 1.20 and 10). DDS error
       0.81 to 1.46 mV on the schematic and 1.41 to 3.19 mV on the drawn core at the four corners,
       and the dark read after overrange 1.99 to 4.26 and 0.53 to 3.81 mV.
     - channel and overrange at every corner in the sign-off run (drawn core) and in make
       schematic (schematics), both at commit 2cab547.
   * - R24
     - The sequencer's bench reads the committed model/typical.params, which only make
       model-params rewrites, so after a circuit change it passes against stale parameters.
     - Minor
     - At typical the model bench holds its fresh parameters against the committed file and
       prints params_drift, the largest distance in each parameter's stated tolerance.
     - Project row model_params_current (at most 1) at typical; measure tcltest cases.
   * - R25
     - With Cc into the cascode source the second pole scales with Cc, so halving Cc while the
       feedback factor halves in 2x keeps the crossover but costs margin at fast_cold.
     - Serious
     - Part of Cc (Ccx, first a third at 10.6 um beside 15.1 um, now 13.05 um each) leaves CMP for the 2x transfer
       alone. On the schematic core the 2x transfer margin and crossover were, for a quarter, a
       third and a half of Cc switched, 78.8, 75.9 and 67.8 deg at fast_cold (40.1, 43.8 and
       53.0 MHz) and 85.4, 83.4 and 77.0 deg at slow_hot, and the 2x channel settled in 56.6,
       52.6 and 45.6 ns at slow_hot. A third was chosen first; Ccx is now half of Cc, sized on
       the 2x rows alone (R37).
     - ota_loop_2x and channel_2x at every corner on the extracted core: transfer margin 75.9 to
       82.3 deg (project row phase_margin_2x) and settling 30.8 to 56.0 ns (settling_2x); the
       sizing runs above on the schematic core.
   * - R26
     - With Cc's switched part out for the whole 2x row, the beta = 1 loop of SHS runs on about
       0.5 pF and the autozero margin falls to about 30 deg; the removed plate also floats.
     - Serious
     - The sequencer's ccx output takes Ccx off CMP at edge 31 of a 2x row, while the transfer
       loop is closed, and returns it at edge 1 of the next row, four edges before S_AZ closes.
       A second gate shorts Ccx to OUT while it is out, as for Cx. Every row but the first after
       reset also takes it out at edge 0 and back at edge 1, so that the first row after a
       change of gain sees the same kick (Design failures, section 11.7).
     - ota_loop_2x's autozero case (project row autozero_margin_2x, C units on VREF_OUT and the
       whole of Cc on CMP), 47.9 to 67.8 deg on the extracted core. The sequencer bench checks
       that ccx rises only at edge 0 and at edge 31 of a 2x row, falls only at edge 1, and is
       never high with S_AZ closed, with planted cases for each.
   * - R27
     - Capacitance from OUT to INN adds to Cf alone and weighs twice in the gain of two: the
       drawn core's 2.2 fF of OUT-INN wiring alone moves the 2x-to-1x gain ratio by about 0.44%
       against a 0.5% goal.
     - Serious
     - OUT leaves every switch upwards and never runs beside INN, which is shielded (R23). The
       top plates meet INN through the same stub for every unit, and the bottom-plate straps run
       under the units on Metal3. OUT to INN is 0.99 fF, and INN couples 1.18 fF a unit to the
       Cin plates and 1.24 fF a unit to the Cf plates, -0.047% on Cin/Cf.
     - couplings bench of signoff/sc_core.toml (goal inn_out_wiring under 1 fF, records
       strap_gain_error and strap_gain_error_2x); with the gain switches drawn, each unit has
       its own strap and INN couples 1.200, 1.200 and 1.204 fF a unit to A, B and C (-0.0016%
       in 1x, -0.0002% in 2x). The project row gain_ratio_2x on the extracted core reads 0.22 to
       0.38% at the four corners (at most 0.5%); datasheet, sections 4 and 11.
   * - R30
     - The channel's power row held none of the sequencer, which ran as an ideal co-simulated
       block, while the routed sequencer draws about 0.33 mW at 200 MHz.
     - Serious
     - One sequencer serves the array, so the channel's row covers the column's own blocks. The
       flow bench prints the sequencer's power at typical from the routed block, its parasitics
       and the activity of the logic bench run on the routed netlist (0.412 mW with that
       activity). Clock gates on the registers that move on few edges and a clock tree of the
       smallest buffer bring it to 0.301 mW (Design failures, section 3.6).
     - Project row sequencer_power (at most 0.35 mW) on the flow bench; datasheet power tables
       per block and corner (power bench and channel at every corner).
   * - R31
     - The test gain took its zero from the pixel path's dark read, so an offset between the
       paths counted as gain, about 0.2% a millivolt.
     - Serious
     - Each gain is a two-point slope of its own path. The test path reads a zero row
       (VTL = VTH) and a span row (VTL = VTH - 0.6 V) after an entry row that stays out of the
       gain, and the tester's procedure follows the same points.
     - testpath at every corner and its mismatch row gain_match_samples; testpath tcltest
       cases.
   * - R32
     - At S_COL's close the pair steers fully, and each folded source carries less than the tail,
       so the PMOS cascode cuts off and F1 dips about 0.2 V in the schematic core.
     - Minor
     - The sources stay as they are. The channel bench prints F1's least level from the XFER
       edge to the end of the row: 0.69 V at slow_hot on the drawn core, 0.65 to 0.71 V over 8
       mismatch samples there, and 0.68 to 0.95 V at the four crossings.
     - channel at every corner (f1_least_v) and at the crossings (make crossings).
   * - R33
     - MSEL of 48 um rested on test-path runs with the four-cycle reset, took most of the pixel's
       device area and was simulated as one 48 um finger.
     - Moderate
     - MSEL is 24 um in six 4 um fingers and MSF 8 um in two, in the pixel and the replica alike.
       The channel settles in 48.3 ns at slow_hot with it, against 47.7 ns with 48 um in twelve
       fingers and 48.6 ns with one 48 um finger.
     - channel at slow_hot for the three forms; testpath mismatch samples (Design failures,
       section 1.18).
   * - R34
     - The records had drifted from the design: a repeated README paragraph, an older model
       agreement figure, per-corner tables and crossings of an earlier design, a pending reason
       counting the design as an attempt, and a start-up bench without a row.
     - Minor
     - The start-up bench gets a row. The README, the datasheet's per-corner tables and the
       open items were rewritten from the sign-off run of this design, and the crossings and the
       layout plot were rerun.
     - Project row startup (every bias node within 1 mV of its operating point 3 us after the
       supplies settle, slow_cold and fast_cold).
   * - R35
     - The channel decks had no defined start, so every one converged only by ngspice's
       transient fallback, and a mismatch sample could fail both.
     - Moderate
     - In reset the sequencer parks the stage as in SHS (S_AZ, S_REF and Cx closed), holds the
       pixel in reset and the replica gate on VTH, so INN, the Cf plate, the photodiode and the
       replica gate are driven. d_cosim gives its outputs as zeros at the operating point, so the
       five outputs that are high in reset leave
       the co-simulation wrapper inverted and are restored by XSPICE inverters. The offset bench's
       phase sources start parked too (Design failures, section 3.7).
     - channel over 8 mismatch samples at slow_hot (seed 7): every sample found its operating
       point without the fallback and settled in 47.2 to 49.0 ns; sequencer bench checks the
       parked outputs.
   * - R36
     - S_AZ and its dummy were hv gates swung 0 to VDDPIX, so the charge that they left on INN
       followed the pixel supply and the gain of two doubled it: the 2x DDS error reached
       18.0 mV at ss, -20 C, 1.08 V and 3.63 V.
     - Serious
     - S_AZ, the one switch on INN, is a 1.2 V transmission gate driven 0 to VDD from its phase
       driver with no level shifter (NMOS 0.5 um, PMOS 32 um in four fingers), and its dummy
       takes the opposite phase. Its charge follows VDD alone (Design failures, section 12.1
       and 12.2). One dummy, half of S_AZ's devices, serves both gains: on the drawn core the
       one-run 1x offset is -0.55 to +0.02 mV and the 2x DDS error 0.02 to 0.82 mV at the four
       corners.
     - offset and loop benches at the four corners on the schematic for six gate sizes (Design
       failures, section 12.2); make crossings runs the 2x benches with the 1x ones. The
       crossings were not rerun on this design.
   * - R37
     - Ccx was kept at a third of Cc because a half left the planted cc_on_drain fault uncaught.
     - Serious
     - Ccx is sized on the 2x rows alone: on the schematic core 40, 45, 50 and 55% of Cc
       switched gave 72.9, 70.4, 67.5 and 64.2 deg of 2x transfer margin at fast_cold and 49.4,
       47.3, 45.4 and 43.6 ns of 2x settling at slow_hot (a third: 75.9 deg, 52.6 ns). Half of
       Cc (13.05 um each) is the most that keeps 65 deg. The compensation slip stays planted
       and is judged as the design stands, or listed as a miss.
     - ota_loop_2x at every corner and channel_2x at slow_hot on the schematic for each size;
       the sign-off's phase_margin_2x and settling_2x rows on the extracted core; the fault's
       verdict in the sign-off.
   * - R38
     - The 1x linearity and offset benches tied G2 and CCX, so the binding rows never saw the
       kick of Cc's switched part at edges 0 and 1.
     - Moderate
     - The linearity bench drives G2 and CCX from the sequencer through their drivers and
       shifters, and the offset bench's sources give CCX the sequencer's edges.
     - linearity and offset at every corner in the sign-off.
   * - R39
     - The lag goals read \|dark read - VREF_OUT\| and so held the S_AZ offset.
     - Moderate
     - Each lag figure is the dark read after the overranged, full-scale or test row minus
       the dark read after a dark row in the same deck. A 2x overrange bench reads the same
       rows in the gain of two.
     - overrange and overrange_2x at every corner (goals dark_after_overrange,
       dark_after_fullscale and their 2x forms, at most 5 mV), testpath (dark_after_test, at
       most 10 mV); overrange and testpath tcltest cases.
   * - R40
     - HOLD fell at edge 0 with S_FB's break and Cc's switched part, so OUT moved 0.7 mV within
       0.16 ns of HOLD's fall at typical (22.6 mV within 2 ns in 2x).
     - Moderate
     - HOLD falls at edge 49, one cycle before the next row's first switch moves. The
       datasheet states the ADC's window (section 3.1).
     - Project rows hold_window and hold_window_2x (OUT's largest move in the 2 ns after
       HOLD's fall, at most 0.25 mV) at every corner; the sequencer bench checks that no switch
       moves while hold is high or on the edge after it falls, with a planted case.
   * - R41
     - Records not true of the design (datasheet 3.1, 3.2, 3.3 and 13, the model bench's
       comment on the transient fallback, a pending reason from before the gain gates, an
       unread reset figure).
     - Minor
     - Datasheet 3.1 gives Ccx's edges and HOLD's fall, 3.2 the supply order; the model bench's
       comment gives the parked start; tb_reset counts an output off its reset level with the
       unknown ones.
     - sequencer_reset row; the records were read against the design. Datasheet 3.3's figure
       of what SHS does not restore and section 13 were not rewritten in this pass.
   * - R42
     - Section 12 named hv overstress only at 3.63 V; an overranged row overstresses S_REF at
       every corner. Nothing said the ADC's 1 pF loads OUT all row.
     - Minor
     - Stated in sections 2, 3.1 and 12.
     - No bench: text only.

2 Repairs after the first landing
=================================

Three faults in the first landing were repaired, and the image lag of an overranged read later. They are listed below with the run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Fault
     - Repair
     - Covered by
   * - The full-scale read drove the output to 0.27 V, below the 0.3 V to 0.8 V range on which
       the DC gain is held.
     - The exposure is 116 nA for 100 ns. The held step is 0.49 V at typical and 0.50 V at
       fast_cold, and the output stays at 0.30 V or above at every corner.
     - channel at every corner.
   * - An overranged read was not benched, because the reset from 0 V stalled the transient.
     - The stall comes from the transit time of the kit's junction card, which the bench
       photodiode does not carry. The overrange bench reads a bright row that leaves the
       photodiode near ground, then a dark row.
     - overrange at every corner; dark_after_overrange_mv is a project goal of at most 10 mV.
   * - The pixel's size was not stated.
     - The datasheet states the pixel's device area and the pitch that it implies.
     - Datasheet, section on the pixel.
   * - The dark read after an overranged read came out 9.9 mV high at slow_hot, because the
       four-cycle pixel reset ended while the column was still climbing from ground and the
       floating photodiode followed it.
     - The pixel reset lasts six cycles (RST off at edge 26) and SHR six. This changes the phase
       table of the architecture, and it was not reviewed by anyone outside the design.
     - overrange at every corner; dark_after_overrange_mv is a project goal of at most 5 mV.

