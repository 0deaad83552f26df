.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met and their fixes
.. ----------------------------------------------------------------------------

=====================
klareg design notes
=====================

Each note gives a failure that was met while the blocks were designed, its
cause and its fix. Figures come from the schematic with estimated wire
loads. Where a note names a bench, the figure comes from that bench under
`signoff sim` or from the CI sign-off run. The other figures come from
scratch decks of one block or of the whole circuit, run in plain ngspice at
the corner named while the block was designed; those decks are not part of
the project.

1. Bandgap
==========

1.1 R2 returned to the emitter node
-----------------------------------

With the R2 pair returned to VSS, the PTAT voltage across the shared emitter
resistor RE enters the R2 current, and a flat VREF would need R3/R1 near 2.6
in place of the planned 4.8. The R2 pair now returns to the emitter node E,
so the R2 current carries only the base-emitter voltage of Q1.

1.2 Second stable state of the core and amplifier
-------------------------------------------------

The first cut had a second operating point with VREF at 3.15 V, PG low and
the amplifier pair in triode. The amplifier tail is biased from PG, and with
equal current density in its load the common-mode loop had a gain of one. A
source resistor string of four units on the IAMP legs lowers that gain below
one and removes the state.

1.3 Start-up held PG at zero
----------------------------

In an early cut the operating point kept the injector on. The sense leg beat
a sink that had run out of headroom. The sink's npn mirror was widened, and a
weak NMOS driven by VREF (xmn_over) releases the injector if VREF ever rises
above about 1 V.

1.4 Start-up too slow at 1.6 V
------------------------------

A long kick stack charged its own channel too slowly to act within a 10 us
ramp, and a large injector gate swamped the kick. A 100 fF capacitor from
VIN into the sense node and an injector of w=20u l=0.6u fixed it. A kick
stack of ten devices also stopped gmin and source stepping at -40 C and high
VIN, so the stack has five devices.

1.5 Transient stalls in the npn array
-------------------------------------

The npn13G2 model with self-heating stops with "timestep too small" near
zero collector current, which every start-up from all nodes at zero passes
through. Every npn13G2 instance therefore has selft=0. A unit carries under
0.1 uA at about 0.8 V, so its self-heating is well under 1 mK. The start-up
transients also limit the time step to 20 ns.

1.6 Restart after a dip to 0.6 V
--------------------------------

With a dip to 0.6 V that lasted 1 ms, the bgdip bench at typical stopped with
"timestep too small" in the npn array just after VIN returned. VREF followed
VIN towards 2.4 V on the return edge before the array stalled. With dips of
200 us to 0.6 V, 50 us to 0.3 V and 200 us to 0.9 V, each with 1 us edges,
the run completes at typical and VREF is back within 1% in 3.96 us (VIN
1.6 V) and 4.45 us (VIN 3.6 V). At slow_cold with VIN 3.6 V the run still
stops, at 1.653 ms on the return from the dip to 0.3 V. A dip of 1 ms has not been run again since,
and the overshoot on the return edge is not understood yet.

1.7 VREF follows a fast supply edge
-----------------------------------

VREF falls by 17 mV within 7 ns of a supply edge of 3 V/us, so a restart
measurement that judged VREF at the moment the supply had fallen by 1%
reported every event as unsettled. Each event is now judged up to its last
sample with the supply within 0.1% of its final value.

2. Regulator path
=================

2.1 Error amplifier pair headroom
---------------------------------

A 40u/4u PMOS pair needed 0.84 V of source-gate voltage at the slow corner
and -40 C, which left 0.06 V for the tail at VIN 1.5 V. A pair of W/L 160
(160u/1u in two fingers) brings the tail to 0.19 V.

2.2 Load term off centre
------------------------

With a 4u/20u NMOS load the mirror node sat at 0.99 V while VG spans 0.50 to
0.86 V over the load range, so the load error was one-sided. A 20u/8u load
places the mirror node at 0.66 V and the load term at about plus or minus
7.5 mV on VOUT.

2.3 Output pole of the error amplifier
--------------------------------------

The 3 MOhm rppd link that sets the amplifier gain (about 45) carries about
0.5 pF of its own distributed capacitance, which halves the output pole to
about 480 kHz. A 4 MOhm link gave a gain of 60 but a pole of 330 kHz and a
phase margin of 58 degrees at slow_cold. The 3 MOhm link is kept. Note that
the pole lies only 2.5 to 3 times above the unity-gain frequency at 10 mA, so
the rule of three times is met only marginally, while the phase margin stays
at 68 degrees or more.

2.4 Driver degeneration
-----------------------

A 7.5 kOhm degeneration pushed VG out of the amplifier's range at the slow
corner, 85 C and VIN 1.6 V, where the unity-gain frequency fell to 34 kHz.
The driver keeps 5 kOhm.

3. Test path
============

3.1 CLR asserted late on a ramp from zero
-----------------------------------------

A slow pull-up let CLR stay low until VLS reached 2.4 V, and a shifter preset
open resolved open. A capacitor from VLS to the detector node now lifts it
with VLS, so CLR is high from the start of the ramp.

3.2 VLS collapse at release
---------------------------

Squaring inverters on VLS drew microamperes of crossbar current on the slow
detector edge, more than the 2 MOhm feed can carry, and VLS fell to 2.4 V.
The first inverter is made of long devices, the shifter's clear gating sits
on the VDDC side, and the NOR pull-ups of the mux are long.

3.3 Operating point of the whole circuit
----------------------------------------

The first VDDC detector used strings of PMOS units whose gates were driven
by VDDC. At VIN 1.6 V these devices are off, so the nodes of the strings were
set only by leakage, and the operating point of the whole regulator failed in
gmin and source stepping. The transient fallback then reported VOUT near
0.56 V with the output capacitor still charging. The detector now uses a pull-up
string whose gates are at VSS, so every node conducts. The operating point
then converged by dynamic gmin stepping at typical with VIN 1.6 and 3.6 V and
both loads, while VIN 3.3 V at 10 mA still needed the hints of note 4.1.

3.4 Preset start-up weaker than intended
----------------------------------------

The startup bench presets every shifter output to 3.0 V by .ic, but with
uic VLS starts at 0 V, so the preset charge drains into VLS within about
50 ns. The shifters then lean open until VLS reaches about 0.6 V, and CLR
clears them by about 0.7 V. The case shows CLR clearing shifters that lean
open on a rising VLS, not shifters latched open at full VLS. Presetting VLS
as well made ngspice fail at the first time point, so this stronger case is
not run yet.

3.5 False node voltages on long PMOS devices
--------------------------------------------

The hv PMOS model gives false voltages of about -8 V on fast edges at L of
30 um and more. Every long device is a string of 20 um units.

3.6 Detector trip too close to the lowest VDDC
----------------------------------------------

In the first detector the release sat at 1.03 V at the slow corner, -40 C
and VLS 3.0 V, above the lowest VDDC of 1.08 V with no margin. In the
present detector the rising trip lies at 0.61 to 0.97 V over the corners and
VIN, with 0.1 to 0.3 V of hysteresis.

4. Whole circuit
================

4.1 Operating point without hints
---------------------------------

With every block in place, the operating point failed in gmin and source
stepping at several points (typical at VIN 3.3 V and 10 mA, and every point
at slow_cold), and ngspice fell back on a transient operating point of 10 us,
which leaves the 1 uF output capacitor charging and reports a wrong VOUT. A
.nodeset on VOUT, VREF, the pass gate, the bandgap mirror gate, VLS and CLR
makes dynamic gmin stepping converge. The hint only starts Newton near the
working state, and the start-up benches show that the circuit reaches that
state from all nodes at 0.

4.2 Operating point at -40 C and VIN of 3.0 V or more
-----------------------------------------------------

At -40 C the operating point still fails for VIN of 3.0 V and above, at
every process corner, while VIN 1.6 to 2.6 V converges. These attempts did
not help: hints on every node of the VLS feed, on the shifter outputs, on
the bandgap amplifier inputs and on the test-domain internals, the gmin,
gminsteps, srcsteps, itl1, itl6, rshunt and abstol options, trapezoidal
integration, a VLS feed of 1, 4 or 10 segments, and a DC sweep of VIN from
1.6 V. Replacing tm_domain by resistors lets it converge, but so little
decides it (a VLS hint of 2.9 V converges where one of VIN does not) that no
single block is the cause. The rows vout_corners, psr and dropout therefore
give no value at slow_cold with VIN 3.6 V or at -40 C, and they stay on the
pending list. The dropout bench sweeps VIN down from 2.6 V, where the
operating point converges.

4.3 Start-up transient of the whole circuit
-------------------------------------------

From all nodes at 0 the whole circuit stalls in the npn array with
"timestep too small" at about 17 us, where the bandgap starts. The outcome
depends on the step control: a step limit of 200 ns passed once and failed
once, 50 ns and 20 ns failed or ran for many minutes, trapezoidal
integration passed the plain start and failed the preset one, and 100 ns
passed both at typical. The startup bench uses 100 ns and the iq bench
200 ns. An aborted transient still leaves its data, so every measurement of
a transient now fails unless the data reach the stop time of the deck.
