.. ----------------------------------------------------------------------------
.. design_review.rst    findings of the klareg plan review
.. ----------------------------------------------------------------------------

=========================
klareg design review
=========================

1. Findings of the first review
===============================

The plan was reviewed against the specification before any circuit was
designed. Each finding below was shown by a failing case worked by hand, and
the plan was changed before the blocks were drawn up. The last column names
the bench, row or run that now covers the finding, or the later work that
will.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One select pair served three gates and a pull-down, so no single path
       could open, and three mux copies put three pull-downs on VREF.
     - blocks test_read
     - One select pair per path inside tm_mux, and one ATEST pull-down made
       as the NOR of the four selects.
     - tm_mux netlist, and the testmode bench, which opens each path in
       turn through the decoder (test_read).
   * - R2
     - At power-up VDDC follows VOUT from 0 V, so every cross-coupled shifter
       resolves by mismatch. An open VREF path with the pull-down on holds
       VOUT near 0, and an open tap path drives VOUT towards VIN.
     - blocks startup
     - tm_domain asserts CLR while VDDC is below about 0.9 V, and CLR forces
       every shifter closed.
     - startup row, and the own rows startup_preset_closed and
       startup_preset_settled (every shifter preset open by .ic). The
       preset drains into VLS, which starts at 0 V, so a shifter latched
       open at full VLS is not shown yet (listed as preset_strength). The
       decoder bench checks the reset by CLR_N alone at power-up, and a
       scratch run of the supply events with the decoder in d_cosim kept
       every decoder output at 0 (design notes 8.4).
   * - R3
     - The bandgap's mirror legs source current, while the PMOS tail of
       ldo_ea needs a sunk reference, so the tail and VOUT were 0.
     - blocks every VOUT row
     - ldo_ea turns IEA round with an NMOS mirror.
     - vout_typical.
   * - R4
     - The npn13G2 term was taken at 27 C and through the difference of the
       base-emitter voltages only. At 85 C, with Q1 acting through both
       terms, 16 and 128 units give 4.37 mV one sigma on VREF.
     - blocks vout_mismatch
     - 40 and 320 separate instances in an 18 by 20 array inside a dummy
       ring.
     - vout_mismatch (run on the schematic until bg_core is drawn).
   * - R5
     - The error amplifier's offset was halved on the VREF scale, although
       VOUT is 2 (VREF + Vos). The bg_amp pair of 800 um² gave 1.68 mV.
     - risks vout_mismatch
     - bg_amp pair of at least 1,100 um² per device, ldo_ea pair sized for
       about 0.7 mV.
     - vout_mismatch.
   * - R6
     - The driver current spans 100 to 1 over the load range, so its gate
       moves about 200 mV. Over the loop gain this exceeded the systematic
       share. A 2 uA driver idle bias contradicted the 500 to 1 mirror.
     - risks vout_corners and vout_mismatch
     - No driver idle bias, a systematic share of 7.2 mV, and source
       degeneration in the driver.
     - vout_corners at 0.1 and 10 mA.
   * - R7
     - With the tap path open, the tester's 20 pF on FB makes a pole near
       121 kHz and the phase margin falls to about 20 degrees. Opening VREF
       onto a pad held at VSS dips VREF to about 0.07 V.
     - risks test_read and the core supply in test mode
     - 300 kOhm in series in the tap path, and ATEST parked at IPARK into a
       copy of R3 before a path opens.
     - tm_mux netlist, the own rows tester_phase_margin and
       tester_gain_margin (loop bench with the tap path open and the tester
       attached), and the testmode bench at 10 mA, which prints the largest
       VREF and VOUT shifts of each frame (design notes 3.10 and 3.11).
   * - R8
     - At VIN 3.6 V the pull-down and the shifter and switch PMOS devices
       would see 3.6 V of VGS against the rating of 3.3 V (SG13G2 Process
       Specification, sections 2.4 and 2.5).
     - risks the 3.6 V supply range
     - The test domain runs from VLS, clamped to at most 3.0 V.
     - own rows device_gate, device_vce and device_reverse_vbe of the
       devices bench, which prints the largest gate, collector and reverse
       base voltage of every MOS and npn through a ramp to 3.6 V and its
       dips. Its runs stop in the npn units of the drawn core and give no
       value yet (pending).
   * - R9
     - A release at 0.35 V of VREF set by an NMOS threshold moves to about
       0.55 V at the slow corner and -40 C, close to the settled VREF, so
       the branch might never turn off.
     - risks bg_startup_off and VOUT at slow_cold
     - Release on a current ratio, a PG leg against a sink.
     - bg_startup_off, and own rows bg_startup_mismatch and
       bg_startup_off_mismatch (30 samples at slow_cold, VIN 1.6 V). From
       all nodes at 0, three samples take more than 100 us, at most
       109.8 us, in the .ci/run of 0ca8d3c (pending, two attempts in design
       notes 1.17).
   * - R10
     - The CPU time of the 1,080-run mismatch row rested on an unmeasured
       estimate, and an idle-current transient from zero needs milliseconds
       because the start-up overshoot bleeds only through the divider.
     - risks the CI time and the iq row
     - One vout run timed at slow_cold with mismatch, an iq run of 6 ms with
       the drift of VOUT printed, and faults aimed at short benches.
     - README (run time per bench and per run, and the CPU time that
       .ci/run prints, listed as run_time), iq bench (vout_drift): 47.2 uA
       at typical in the .ci/runs of 8bccfd2, 0ca8d3c and c946e7c.
   * - R11
     - The noise budget left out the gain of R3/R1 on the amplifier's and
       R1's noise, so VOUT noise is near 140 uVrms, not 60.
     - stretch only
     - The stretch row is printed as unmet until a VREF low-pass (about
       1 MOhm and 30 pF, bypassed at start-up) is added.
     - noise row (stretch).

2. Findings of the second review
================================

A second reading of the plan found the cases below. Each held for the plan.
The start-up cases were run on the bandgap alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A release at 30% of the nominal core current leaves VREF near 0.18 V
       and both amplifier inputs near 0.33 V, where the bipolars and the
       amplifier pair are still off. The branch lets go with nothing to
       carry the core to its working point. A fast supply ramp can overshoot
       this region, so only a slow ramp shows it.
     - risks bg_startup
     - The release threshold is set above the region where the bipolars are
       off at -40 C, by a current ratio.
     - own rows bg_slow_ramp, bg_slow_ramp_peak and bg_slow_ramp_off
       (bgstart bench with VIN ramped from 0 to 1.6 and 3.6 V in 1 ms,
       bandgap alone, every corner, design notes 1.21), and the bgstart
       tests of measure.test.
   * - S2
     - A release held by a latch keeps its state while VIN dips and the core
       collapses, so the bandgap stays at zero current when VIN returns.
     - risks every VOUT row after a supply dip
     - No state memory in bg_startup. The release is held only by the live
       core current, so injection resumes whenever the core collapses.
     - own row supply_recovery (supply bench, dips to 0.6, 0.3 and 0.9 V),
       109.9 us at fast_hot and 121.3 us at slow_cold, VIN 1.6 V, from all
       nodes at 0; no value at VIN 3.6 V and at typical yet (pending).
   * - S3
     - A start-up bench that times VREF or VOUT against its own final value
       passes when the circuit settles in a wrong state.
     - risks startup and bg_startup
     - The settled value is the operating point at the same corner, and the
       run fails unless that point and the final value both lie inside the
       VOUT window (1.164 to 1.236 V) or the matching VREF window
       (0.582 to 0.618 V).
     - startup and bgstart measurements and their tests. A bandgap start-up
       that ends outside the VREF window now gives no settling time and
       started = 0, which the own row bg_started counts (the planted fault
       startup_cut, caught in the .ci/runs of 8bccfd2 and 0ca8d3c once
       the bench's operating point started from the bandgap hints).
   * - S4
     - An unselected IBT leg charges its closed gate towards VIN, forward
       biases the switch PMOS, whose well is at VLS, and leaks into VLS and
       ATEST. A switched-off IPARK leg does the same.
     - risks test_read and VREF in test mode
     - IBT is shunted to VSS by an NMOS driven by SELB3 while its path is
       closed, and IPARK always flows into its copy of R3. The switch wells
       now sit on VIN, and two NMOS diodes hold IBT before VLS rises.
     - tm_mux netlist and the own row supply_well_forward (supply bench,
       pending for the tap in the dip to 0.3 V). The testmode bench compares
       VREF at the start of each frame with VREF up to its read
       (vref_shift) and reads the bias current against the IBT leg
       (test_read).

3. Findings of the review of the first cut
==========================================

The first cut was reviewed by reading its netlists and by rerunning its
benches at every corner, with mismatch split by device group. The cases
below were then mended at their causes. The last column names the row, bench
or run that covers each case. Rows that are still missed stand in
`signoff/pending` with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At typical, 85 C, VIN 1.6 V and 10 mA the lowest of 30 samples was
       1.158 V. Sigma of VOUT was 8.3 mV, VREF sat 3 to 9 mV low at 27 C,
       and the load term was 11 to 23 mV with an error-amplifier gain of 38
       to 47.
     - blocks vout_mismatch
     - 80 Q1 and 640 Q2 instances, resistor and mirror units of four times
       the area, a bg_amp pair of 3,080 um² a side, an R3 trim segment that
       centres VREF, and an ldo_ea tail of 22.5 uA for a gain of 88 to 139.
     - vout_corners (met at every corner) and vout_mismatch on the extracted
       core, met in all 1,080 runs from 1.1793 to 1.2234 V. The split of
       sigma by group was rerun on the schematic core (make split, design
       notes section 4.10): the npn array gives 5.3 mV, every other group
       1.7 mV or less.
   * - C2
     - At -40 C and VIN of 3.0 V or more the operating point failed at every
       process, and failed runs were cut by a time-out.
     - blocks vout_corners, vout_mismatch, psr, dropout
     - A VLS rail set by a loop, a shared set of operating-point hints
       (in the loop and dropout benches with the rppd string nodes typed
       out by string_hints.tcl), the transient fallback switched off in
       every bench, the dummy ring left out of the simulated core as LVS
       leaves it out, a dropout sweep that ends at 1.3 V, a 0.1 pS shunt
       on every node in the vout bench, and hints that follow process and
       temperature (design notes 4.15).
     - vout_corners, psr, phase_margin and dropout give a value at every
       corner, and vout_mismatch in all 1,080 runs in the .ci/run of
       commit c946e7c; a run whose operating point failed would stop at once,
       without a time-out (op_convergence, run_time).
   * - C3
     - The 2 MOhm feed set VLS by its load, 13 mV under its 3.0 V limit at
       ss, -40 C and 3.6 V.
     - risks the test domain and the rating
     - VLS regulated to four times VREF by a PMOS pass with a diode-clamped
       gate, biased from IEA.
     - devices bench (device_gate) and supply bench. Their runs stop in the
       npn units of the drawn core and give no value yet (pending).
   * - C4
     - The mux PMOS wells sat on a sagging VLS and tied VREF, TAP and IPARK
       to it.
     - risks every VOUT row
     - The wells sit on VIN, which is above every terminal whenever the
       regulator is powered, and two NMOS diodes hold IBT while its shunt
       is off (design notes 3.9).
     - own row supply_well_forward (supply bench): the largest forward bias
       of a well under VREF, the tap, IPARK, IBT or ATEST through the ramp
       and the dips. VREF, IPARK and ATEST stay below the wells; the tap
       stands up to 0.28 V above VIN in the dip to 0.3 V, held by the output
       capacitor (pending).
   * - C5
     - On a fast supply edge the injector sank 30 to 90 uA, so VREF peaked
       at 1.00 V at 1.6 V, 1.57 V at 3.3 V and 2.48 V after a 1 ms dip.
     - risks the core supply
     - An injector limited to a few hundred nA by a 24-unit source string,
       with NA slowed by 10 pF so the amplifier pushes against the start-up.
     - own rows supply_vout_peak, supply_vref_peak and supply_recovery
       (supply bench), from all nodes at 0 since design notes 4.12. VREF
       peaks at 0.6501 V at fast_hot, VIN 1.6 V, and, read from the data up
       to their stops, at 0.660 and 0.676 V in the first start at fast_hot
       and slow_cold, VIN 3.6 V; most runs at VIN 3.6 V stop in the npn
       units of the drawn core (pending). The bgstart bench prints VREF's
       peak in the bandgap alone: 0.6508 to 0.6726 V at fast_hot and at
       slow_cold, VIN 3.6 V (design notes 1.21). Not mended from all nodes
       at 0.
   * - C6
     - The fast_hot start-up stopped at 41 us on the slow CLR edge.
     - blocks startup at fast_hot
     - A detector with a defined pull-up and regenerative hysteresis.
     - startup row and the own preset rows, from all nodes at 0, at every
       corner (design notes 4.12 and 4.13).
   * - C7
     - The bg_startup kick devices saw the whole VIN across their gates.
     - risks the 3.6 V supply range
     - Kick gates on NB, so a running core leaves VIN - NB across them. A
       bias that follows VIN took the kick devices under 2.9 V but slowed
       the bandgap start and stalled an operating point at slow_cold, so it
       was not kept (design notes 1.20).
     - own row device_gate (devices bench), no value yet (pending). Read
       from the devices bench's data up to its stop at 1.301 ms in the
       .ci/run of 7e49fff, the first kick device still sees 3.60 V at both
       corners before the core starts, and in the .ci/run of 37260b7 the
       bandgap amplifier's pair and the VREF mirror legs up to 3.447 V
       (design notes 1.22), so the case is not mended.
   * - C8
     - PSR had 0.6 dB of margin, and the loop gain at the bond-wire
       resonance was -9.8 dB at 0.1 mA.
     - risks psr and stability
     - A 5 pF capacitor from the pass gate to VIN, and the amplifier pole
       raised with its gm.
     - psr, 46.4 dB or more at every corner. phase_margin (72.0 to 78.3
       degrees) and own row loop_gain_margin (11.15 to 12.53 dB) at every
       corner and both loads, in the .ci/run of 8bccfd2.
   * - C9
     - QK had VCE of about VIN - 0.9 V, 2.7 V at 3.6 V.
     - risks the 3.6 V supply range
     - A cascode holds QK's collector near 0.7 V.
     - own row device_vce (devices bench), no value yet (pending). Scratch
       ramps of the bandgap alone give 0.70 to 1.01 V.

4. Findings of the review of the corners and drawn-core work
============================================================

The landings up to the drawn core were reviewed by rerunning CI in a clean
clone, by running the main job as a new user would, and by three scratch
studies: the bandgap's loop broken at PG and swept at every corner, the
transient stops traced, and the documents read against the netlists. The
table below gives each case with the row or run that now covers it.
Figures named by commit come from signoff sim of that commit, drawn core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With the loop broken at PG, tt, 27 C, VIN 3.6 V gave a second stable
       state at PG 1.728 V with VREF at 3.343 V, from the start-up sink's
       npn, which saturated at high core current and drew base current
       from NB.
     - blocks vout_mismatch
     - bg_startup redesigned (design notes 1.23): no start-up device
       takes base or gate current from NA, NB or VREF. The release senses
       a replica of R2 with its own npn.
     - own rows bg_states (27 points at every corner) and
       bg_states_mismatch (10 samples at slow_cold, -40 C, VIN 3.6 V), one
       stable state at each in the .ci/run of commit 216ff24. The planted
       fault startup_cut_states (no injector) gives two states and is
       caught. The planted fault nb_sink (the earlier sink added back)
       gives two states at typical, VIN 3.6 V, but no figure at -40 C, so
       it is not counted as caught (pending, design notes 1.31).
   * - E2
     - 7 of 12 supply runs and both devices runs stopped with "timestep
       too small", after the kick stack turned on or at the VDDC
       detector's trip.
     - blocks the supply and devices rows
     - kick stack removed; no npn of the start-up saturates hard (design
       notes 1.32); 10 fF on the detector and latch nodes (note 1.33).
       Step limit, tolerance and integration method unchanged.
     - supply and devices benches: 12 of 12 and 2 of 2 runs gave values in
       signoff sim at commit 2677f65, and 8 of 8 and 2 of 2 in the .ci/run
       of commit 216ff24. The supply bench now also gives the device
       voltages (design notes 4.17).
   * - E3
     - Before the core starts on a ramp to 3.6 V, PG follows VIN while the
       core's drains sit at 0 V: 3.60 V across a kick device, 3.45 V across
       the amplifier's pair, 3.43 V across the VREF legs.
     - risks the 3.6 V supply range
     - PG clamp and a clamp on the amplifier's diode node (design notes
       1.23 and 1.28); boost on the pass gate while VOUT is low (note
       1.29).
     - device_gate at 3.3 V: 3.206 V (slow_cold) and 3.243 V (fast_hot)
       at commit 2677f65; own rows device_pass_gate (2.57 and 2.59 V) and
       device_vls_gate (3.00 and 3.06 V).
   * - E4
     - In the dip to 0.3 V the test-mux PMOS wells on VIN sit 0.27 V under
       the tap.
     - risks the test domain pulling the tap
     - wells on the higher of VIN and VDDC; not built yet.
     - supply_well_forward, 0.266 to 0.287 V at commit 2677f65 (pending).
   * - E5
     - At slow_cold, VIN 1.6 V, 3 of 30 samples started in more than
       100 us, and two samples peaked at 0.664 and 0.676 V of VREF.
     - risks bg_startup and the core supply
     - the redesigned start-up (design notes 1.23 and 1.27).
     - bg_startup_mismatch, bg_startup_off_mismatch and
       bg_startup_peak_mismatch, 30 samples at slow_cold, VIN 1.6 and
       3.6 V: start in 32.7 to 79.4 us, VREF peak 0.5978 to 0.6413 V, in
       the .ci/run of commit 216ff24.
   * - E6
     - The main job exited with status 2 at typical.
     - blocks the main job
     - not mended yet.
     - make bench in the README (open).
   * - E7
     - The design notes recorded attempts rather than the design and
       contradicted the netlists.
     - risks every later change
     - notes that state the present design block by block; bg_startup's
       is note 1.23.
     - reading (open for the other blocks).

5. Findings of the review of the second revision
================================================

The plan's answers to E1 to E4 were read once more. The table below gives
each finding with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Failing case
     - Covered by
   * - F1
     - A cross-coupled well selector of VIN and VDDC puts VIN - VDDC
       across its gates.
     - open, with E4.
   * - F2
     - The cascode list named only the core legs and the amplifier pair.
     - The supply bench takes every MOS of the netlist (device_gate), and
       the pass device and VLS's pass devices have rows of their own
       (device_pass_gate, device_vls_gate): at most 3.243, 2.594 and
       3.054 V in the .ci/run of commit d5397b9.
   * - F3
     - A start inside the ramp would need 27 uA on PG and a release within
       about 9 ns.
     - The start is not inside the ramp. The PG clamp holds PG about one
       diode below VIN while the core is off (design notes 1.23), and the
       start follows within 28.5 to 64.3 us (bg_startup, .ci/run of commit
       d5397b9).
   * - F4
     - Newton failed at ss, -40 C, 3.6 V from PG 0.39 to 1.86 V, and each
       failed point cost a full operating point.
     - The cause was the earlier start-up (design notes 1.30). bgstates
       steps PG by 0.05 V and fails a run whose sweep stops short (tests
       in measure.test); the 37 sweeps of bg_states and bg_states_mismatch
       took about 2.5 CPU minutes in all in the .ci/run of commit d5397b9,
       every point converged.
   * - F5
     - With the amplifier's output free, the start-up's own loop stayed
       closed.
     - bgstates holds PGO and PGI, the amplifier's output, the start-up's
       injector and clamp, and every gate on PG, on one swept source
       (bg_states, .ci/run of commit d5397b9; the planted fault
       startup_cut_states, whose injector loop is cut, gives two states).

6. Findings of the review of the loop figures
=============================================

The loop was measured once more with a break that keeps the error
amplifier's input on FB. The table below gives the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Failing case
     - Covered by
   * - G1
     - The loop bench drives FBI from an ideal source, so its phase-margin
       figures leave out the amplifier's input pole.
     - Figures withdrawn (design notes 3.11). Open: no break keeping FBI's
       load is built (pending item loop_break).
