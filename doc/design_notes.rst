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
transients also limit the time step, to 100 ns with a current tolerance of
1 nA (notes 4.13 and 4.15).

1.6 Restart after a dip to 0.6 V
--------------------------------

With a dip to 0.6 V that lasted 1 ms, the bgdip bench of the first cut
stopped with "timestep too small" in the npn array just after VIN returned,
with VREF following VIN towards 2.4 V. The cause was the start-up overshoot
of note 1.8. The bgdip bench is gone. The supply bench now runs the whole
circuit through a 10 us ramp from 0 and dips of 1 ms to 0.6 V, 50 us to
0.3 V and 200 us to 0.9 V.

1.7 VREF follows a fast supply edge
-----------------------------------

VREF falls by 17 mV within 7 ns of a supply edge of 3 V/us, so a restart
measurement that judged VREF at the moment the supply had fallen by 1%
reported every event as unsettled. Each event is now judged up to its last
sample with the supply within 0.1% of its final value.

1.8 Start-up overshoot on a fast supply edge
--------------------------------------------

The first injector sank 30 to 90 uA, while the 12 pF compensation cap needs
about 32 uA to carry PG along with VIN. PG stayed low and every mirror leg
turned hard on, so VREF peaked at 1.00 V in a ramp to 1.6 V and at 1.57 V in
a ramp to 3.3 V. The injector now runs from a 24-unit rppd source string
that limits its pull on PG to a few hundred nanoamperes, and a VIN-gated
cascode sits in its drain. In scratch ramps of the bandgap with its loads,
VREF peaks at 0.617 V (typical, 1.6 V), 0.631 V (typical, 3.6 V), 0.628 V
(slow_cold, 1.6 V) and 0.6575 V (fast_hot, 3.6 V). A 32-unit string brings
the fast_hot peak to 0.643 V but slows the slow_cold start to 107 us, over
the 100 us of bg_startup, so 24 units are kept and the supply rows carry the
result.

1.9 Amplifier woke late in the start-up
---------------------------------------

The bg_amp pair only conducts once NA and NB pass its threshold, at about
80% of the core current. With the larger pair gates and the doubled Q2 array,
NA and NB lagged the mirror current, NA ahead of NB, so the amplifier kept
pulling PG down and VREF reached 1.07 V. QK's bases moved to NB, and a 10 pF
capacitor on NA makes it trail NB, so the amplifier pushes against the
start-up instead of with it.

1.10 Lower current density after the array was doubled
------------------------------------------------------

With 80 and 640 instances at the same leg current, VBE of Q1 fell by 18 mV,
VREF came out 17.6 mV low and its drift over temperature turned negative.
R2 went from 42 to 44 units, which flattens the drift, and R3 of 25 units
with an 11.2 um trim segment centres VREF at 0.6003 V (typical, 27 C).

1.11 Slow kick and false node voltages in the kick stack
--------------------------------------------------------

With its gates at VSS or NA, the kick stack of 0.15u/200u devices took 60 us
to deliver about 1.4 nA, and its inner nodes showed -9 V. The stack is now
ten 0.15u/20u units with their gates on NB, and keeps the cap from VIN into
the sense node, which is harmless now that the injector is limited.

1.12 Kick gates on the cascode bias stalled the solver
------------------------------------------------------

With the kick gates on the QK cascode bias node, the operating point failed
in gmin and source stepping at typical and VIN 1.6 V. The gates were moved
to NB.

1.13 Phase margin after the lag capacitor
-----------------------------------------

The 10 pF on NA cut the bandgap phase margin to 45 to 48 degrees. The
compensation cap was doubled to about 24 pF, which restores 62 to 67 degrees
at the cost of a slower start.

1.14 Collector voltage of the start-up sink
-------------------------------------------

QK had its collector one PMOS diode below VIN, so its VCE was about
VIN - 0.9 V, 2.7 V at 3.6 V against BVCEO of 1.6 V. An NMOS cascode, biased
from two NMOS diodes fed by a PG copy, now holds QK's collector near 0.7 V.

1.15 Gate voltage of the kick devices before the core starts
------------------------------------------------------------

With their gates on NB, the kick devices see VIN - NB once the core runs,
about 2.8 V at 3.6 V. Before the core starts NB is at 0 V, so during a ramp
to 3.6 V the first kick device sees up to 3.6 V of VGS and the mirror legs
see about the same between gate and drain. The devices bench measures it.
A bias of their own was tried and not kept (note 1.20).

1.16 A start-up fault that gave no figure
-----------------------------------------

The planted fault that wires the injector cascode to VIN leaves the bandgap
at zero current, and the bgstart measurement then gave no figure at all,
because a start-up that ends outside the VREF window has no settling time.
Signoff counts a row that gives no value as no catch. The bench now prints
started (1 when VREF ends within 0.582 to 0.618 V), and the own row
bg_started catches the fault, while the settling time is still left out for
a start-up that ends in a wrong state.

In the sign-off run of that commit the fault was still not caught: with the
start-up cut, the bgstart operating point at fast_hot and VIN 3.6 V failed
(singular matrix in the IPARK replica string, then gmin and source stepping
failed after 4 minutes), so that run gave no value and the row stood in
error rather than failed. The operating point now starts from the bandgap's
own hints (benches/bandgap_hints.inc, shared with the regulator benches),
which reach the working state in about 6 s whether or not the start-up
branch works. The core's emitter and sense nodes are hinted only in the
regulator benches: with them, the bandgap bench's operating point failed at
slow_cold and 3.6 V, and without them the regulator's failed at slow_cold
and 10 mA. signoff sim of bgstart on a patched copy then gave started = 0 at
all six points, and on the project started = 1 at slow_cold (86.8 and
62.1 us).

1.17 Start-up time over mismatch against overshoot
--------------------------------------------------

Three of 30 mismatch samples of bgstart at slow_cold and VIN 1.6 V settled
after 100.8 to 109.8 us in the sign-off run of 4e7bf77, and two (at most
108.5 us) in the .ci/run of 8bccfd2. After the 10 us ramp VREF stays near 0 V for about
35 us while the injector, held to 0.47 uA by its 24-unit source string,
pulls PG and the 24 pF compensation cap down from VIN. A 16-unit string
(scratch copy, signoff sim of bgstart at the three corners) cut the
settling time at slow_cold and 1.6 V from 86.8 to 68.4 us, but VREF then
peaked at 0.600 to 0.716 V in the six runs, above the 0.65 V bound of the
supply rows at slow_cold with VIN 1.6 and 3.6 V (0.669 and 0.716 V),
against 0.600 to 0.633 V with 24 units. A 20-unit string (same runs) gave
75.6 us at slow_cold and 1.6 V and peaks of 0.600 to 0.657 V, still over
the bound at slow_cold with VIN 3.6 V. The conflict lies in the injector:
its current follows the gate drive of NS, which grows with VIN, so a string
short enough for a fast start at 1.6 V overdrives PG at 3.6 V. An injector
whose current does not grow with VIN would remove it; it is not designed
yet. The string stays at 24 units and bg_startup_mismatch stays open.

1.18 VREF peak of a start from all nodes at 0
---------------------------------------------

From all nodes at 0 (note 4.12) VREF peaked at 0.6501 V at 67.8 us in the
first start of the supply bench at fast_hot, VIN 1.6 V, 0.1 mV over the 0.65
V of the supply row. The runs at VIN 3.6 V stop later, but the data they
wrote up to the stop show first-start peaks of 0.660 V at fast_hot, 0.676 V
at slow_cold with 1 mA and 0.636 V at typical (.ci/run of commit 7e49fff, on
the netlists of 0ca8d3c), the injector current growing with VIN as in note
1.17. The VREF-gated sink on the sense node, 1 um wide, was meant only for a
core saturated above 1 V. Its threshold falls with temperature, so a wider
one ends the injection as VREF passes 0.6 V at 85 C while it stays off near
0.6 V at -40 C. In scratch runs of that supply run the peak was 0.641, 0.629
and 0.618 V with 2, 4 and 8 um, the settling time unchanged at 74.8 us. No
wider sink was kept. With 8 um the operating point of the bg_vref bench of
the drawn core (whose Magic netlist keeps the npn self-heating) ran in gmin
stepping for over 25 minutes at slow_cold in a clean-clone CI run, which was
stopped, and in plain ngspice it failed within 17 s without the release of
note 1.19 and converged with the sink at 1 um. With the release in place,
the bgloop operating point at slow_cold failed with 8 um, and with 4 um and
hints the bgstart one at slow_cold, VIN 1.6 V failed (signoff sim of scratch
copies). A 4 um sink without the release was not run. The sink stays at 1 um
and the peak is listed with the supply row.

1.19 A release of the high state on VREF
----------------------------------------

The high state of note 4.8 (PG low, every mirror leg in triode, VREF near
VIN) holds because the core's two branches swap their order at such
currents, so the amplifier keeps PG low. A release was tried in
bg_startup: a stack of two NMOS diodes on VREF mirrored into a PMOS that
pulls PG up. It passed 10 nA once VREF reached 0.88 V at ff, 85 C (1.42 V
at ss, -40 C) and 17 uA at 3.4 V, and at the working 0.6 V between 20 fA
and 0.6 nA (scratch DC sweeps of the stack). signoff sim of the vout bench
at slow_cold, -40 C, VIN 3.6 V with 30 samples, where the solver had
settled in the high state in 1 of the 60 runs without it, gave 1.193 to
1.2144 V in all 60 runs (with the 8 um sink of note 1.18 in place). It was
not kept: with it the operating point of the bgloop bench failed at
slow_cold, also with hints on the release's nodes, on the loop's nodes and
on the kick stack, and the bgstart operating point at slow_cold, VIN 1.6 V
failed until its nodes were hinted (signoff sim and plain ngspice on
scratch copies). The item high_state stays open.

1.20 Kick gates on a bias that follows VIN
------------------------------------------

The devices bench read 3.60 V across the gate of the first kick device at
fast_hot and slow_cold (.ci/run of 7e49fff): with the gates on NB, which is
at 0 V until the core runs, the stack sees the whole VIN during a ramp to
3.6 V. The gates were moved to KG, held by two 1u/1u PMOS diodes from VIN
over a 0.15u/100u NMOS whose gate hangs one diode below VIN. Scratch DC
sweeps of the bias alone at ss, -40 C; tt, 27 C and ff, 85 C put KG at 0.04,
0.23 and 0.44 V at VIN 1.6 V (1.16 to 1.56 V of gate drive left to the kick
devices, 1.2 to 30 nA in the bias) and at 1.45, 1.68 and 1.91 V at VIN 3.6 V
(1.69 to 2.15 V across the kick gates, 0.43 to 0.55 uA in the bias). In the
devices bench at fast_hot, cut to its first 150 us (signoff sim of a scratch
copy), no kick device stood among the devices above 2.9 V, and the NMOS saw
at most 2.91 V.

It was not kept. In a sign-off run of a scratch copy with KG and the shunt
of note 4.14, bg_startup at slow_cold, VIN 1.6 V took 103.4 us (90.9 us
before), 18 of the 30 mismatch samples took over 100 us, the iq transient
stopped at 7.9 us, and the bgstart operating point of the planted start-up
fault failed at slow_cold, VIN 3.6 V, so the fault was not caught. The kick
gates couple KG to VIN, so KG followed the 10 us ramp up, and at -40 C the
NMOS discharges it with about 1 nA. A 1 pF cmim from KG to VSS, kick-node
hints refitted from operating points with KG, and hints on KG and its diode
node brought the bandgap start at slow_cold back to 92.3 us and let the
fault be caught at all six points (signoff sim of scratch copies), but in
the sign-off run of that copy the loop bench's operating point at
slow_cold, 0.1 mA ran in dynamic gmin stepping for over 25 minutes and was
stopped, 9 of the 12 supply runs stopped with 'timestep too small', and 6
of the 30 mismatch samples of bgstart took over 100 us (77.7 to 105.4 us).
Both runs gave a worst PSR of 54.2 dB against 46.4 dB with the gates on NB;
the cause was not traced. bg_startup keeps its form of 4f31c45, and review
case C7 is not mended.

1.21 Slow supply ramp
---------------------

Second-review case S1 asks whether the start-up, released by a current
ratio, lets go before the core can carry itself on a slow ramp. The bgdip
bench that ramped the supply in 1 ms is gone (note 1.6), so the bgstart
bench now takes its ramp time as a parameter, and three own rows run it
with VIN ramped from 0 to 1.6 or 3.6 V in 1 ms, from all nodes at 0, for
140 us past the ramp: whether VREF ends in its window, VREF's peak and the
start-up branch's final current, at every corner. In commit 1ab5a9a these
runs had a deck of their own (bgramp), which repeated bgstart but for the
ramp, run length and step limit. In its .ci/run VREF ended in its window in
all six runs, peaked at 0.5976 to 0.6209 V (the highest at slow_cold, VIN
3.6 V), and the branch ended at 0.0002 uA or less; signoff sim of the
merged deck on a scratch copy gave the same figures to the printed digits.
bgstart now prints its VREF peak too: in the same .ci/run, after the 10 us
ramp, it reaches 0.6207 to 0.6726 V in the bandgap alone, over 0.65 V at
fast_hot (0.6508 and 0.6608 V at VIN 1.6 and 3.6 V) and at slow_cold, VIN
3.6 V (0.6726 V), as in the supply bench (note 1.18). On the 1 ms ramp a
20 ns step limit gave the same figures as 100 ns at slow_cold, VIN 1.6 V
(settled at 858 us, VREF peak 0.60269 V, branch current 7e-11 uA) in
8 minutes against 2.4 (signoff sim of scratch copies). Both ramps now run
with 100 ns (note 4.15).

1.22 Gate voltage of the core and amplifier before the core starts
------------------------------------------------------------------

Past the kick stack, the devices bench's data up to the stop (.ci/run of
37260b7) show 3.447 V (fast_hot) and 3.434 V (slow_cold) between the drain
(nmir, near VIN) and the gate (NB, near 0 V) of the bandgap amplifier's
NMOS pair, over 3.3 V from 9.8 to 31.1 us and from 9.8 to 44.8 us, and
3.40 and 3.43 V between PG and VREF across the core's VREF mirror legs,
for 4.4 and 6.7 us from 9.7 us. Both occur in the first ramp to 3.6 V,
before the core starts: PG follows VIN through the compensation cap and the
core's drains stay at 0 V, so any device with its gate on one and its drain
on the other sees VIN less a few hundred mV. With the kick gates on KG
(note 1.20) and the shunt of note 4.14 the pair read 3.449 V and the legs
3.412 V at fast_hot, and a kick capacitor of four times the area (20u by
20u) on that circuit cut the time over 3.3 V of the pair from 33.3 to
27.1 us and of the legs from 7.9 to 1.5 us, with peaks of 3.448 and
3.327 V (signoff sim of scratch copies cut to their first 150 us), so a
faster kick alone does not mend it. The start is slow at VIN 3.6 V because
the injector, held to a few hundred nA by its source string, must move PG
and 24 pF by about 1 V (note 1.17). Two ways out remain and neither fits
this design yet: a start inside the ramp, which needs an injector that
can't hold PG below its working level (review case C5), or cascodes on the
core mirror legs and the amplifier pair, which cost headroom at VIN 1.6 V
and change the drawn core. device_gate stays on
the pending list with three attempts: the kick gates on NB (note 1.15), on
KG (note 1.20), and the larger kick capacitor.

1.23 Start-up as built
----------------------

Notes 1.3 to 1.22 concern the start-up before its redesign. The start-up
that replaced it has four parts, and no device of it takes base or gate
current from NA, NB or VREF. The table below gives its devices and their
currents at the working point, from operating points of scratch decks of
the bandgap with the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Part
     - Devices
     - Current and purpose
   * - Bias
     - PMOS diode 4u/4u over 20 rhigh units of 0.5u by 100u (5.4 MOhm)
     - 0.08 uA (ss, -40 C, 1.6 V), 0.39 uA (tt, 27 C, 3.3 V) and 0.67 uA
       (ff, 85 C, 3.6 V). Needs no start-up. Its tap VCLAMP sits one diode
       and a fifth of the rest below VIN.
   * - PG clamp
     - PMOS 100u/0.5u from PG to VSS, gate on VCLAMP; a 40u/0.5u copy on the
       amplifier's diode node nmir
     - Holds PG and nmir near VIN less 0.6 to 0.7 V while the core is off
       (at most 3.0 V at VIN 3.6 V, up to 16 uA on a 1 us return from a
       dip). Leaks 0.23 nA at the working PG at ff, 85 C, 3.6 V.
   * - Release
     - one core mirror unit (8u/20u) into 40 rppd units of 1u by 128u
       (0.9 R2 at a quarter of the leg current); QS, one npn13G2 as a
       diode on that node rr; QM, eight npn13G2 from ns with bases on rr
     - 0.71 uA in the replica at 27 C. QS clamps rr at one VBE and carries
       the excess of the replica over its resistors, which comes after the
       core's npn turn on, at every temperature and corner. QM copies it
       eight times onto ns.
   * - Injector
     - feed 2u/20u from PG (a sixteenth of a leg), kick 2u/4u from the
       bias (half of it), NMOS diode 1u/2u, injector 16u/2u on PG
     - Until QS takes them, feed and kick run in the diode and the
       injector pulls PG with 16 times their sum (0.7 to 7 uA in the
       start). QM takes them once released, with its base held by QS.
   * - Hold and boost
     - PMOS 0.5u/4u from the bias into an NMOS diode 8u/4u (NHOLD); in
       ldo_driver a 0.5u/4u hold NMOS, and a 20u/0.5u boost NMOS fed from
       an NHOLD copy until VOUT passes about 0.7 V
     - 0.6 to 5 nA of hold through the driver's diode, and 3 to 27 uA of
       boost while VOUT is low, so the pass gate stays a diode below VIN
       through ramps and returns from dips with VOUT at 0 V.

At VIN 1.6 V the clamp stays off and the kick sets the start time. At VIN
3.6 V the clamp leaves PG 0.3 to 0.4 V above its working level, so the
injector has little to move. The release follows VBE, not a fixed fraction
of the current, because the core's legs carry their whole current in R2
until the npn conduct (note 1.24). The operating point needs hints on ns,
rr, the bias and VCLAMP (bandgap_hints.inc): without them Newton fell back
on gmin stepping (7.3 s against 1.4 s at slow_cold, VIN 1.6 V, with the
first release stage of note 1.32).

1.24 A release on a PTAT current came too early at -40 C
---------------------------------------------------------

The first cut of the redesign compared a copy of the leg current with a
weak-inversion NMOS stack degenerated by a resistor, which releases at
n Ut ln 8 / RK. At ss, -40 C, VIN 3.6 V it released at about a third of
the core current, where the core's npn are still off and both legs carry
their whole current in R2, so NA equals NB and the amplifier has no signal.
VREF then crawled near 0.2 V for over 100 us (scratch deck of the bandgap).
The release now senses a replica of R2 with an npn (note 1.23), which turns
on with the core's own npn.

1.25 Replica of R2 scaled for a whole leg
-----------------------------------------

With one mirror unit into 33 R units, the replica stood at a quarter of the
intended voltage, QS never released and the operating point settled with
the injector on and VREF at 2.15 V (ss, -40 C, 3.6 V). The replica units
are now four times as long.

1.26 Release too late at 0.75 R2
--------------------------------

With the replica at 0.75 R2 (33 long units) QS released at 120% of the
working current at ff, -40 C, 3.6 V, while NA still lagged on its 10 pF,
and VREF peaked at 0.718 V. At 0.9 R2 (40 units) the same start peaked at
0.648 V, and at the signed-off corners 0.598 to 0.605 V (scratch decks of
the bandgap).

1.27 Kick through a long mirror
-------------------------------

A 1u/20u kick mirror gave about 1 nA, and the start at ss, -40 C, 1.6 V
took over 150 us, most of it spent charging the comparator's gates. The
kick is now a 2u/4u copy of the 4u/4u bias diode, and the injector gain
went from 4 to 16: 63.7 us at that corner, and 33.1 to 71.6 us over 60
mismatch samples at slow_cold, VIN 1.6 and 3.6 V (signoff sim of bgstart
with 30 samples on commit 5aa3e49).

1.28 Amplifier diode node before the core starts
------------------------------------------------

With PG clamped, the devices bench still read 3.42 V from drain to gate of
the bandgap amplifier's pair at slow_cold (signoff sim on commit d113901).
The PMOS diode node nmir carries no current while NA and NB sit at 0 V, so
it rises with VIN. A 40u/0.5u clamp on VCLAMP now holds it like PG.

1.29 Pass gate while VOUT is at 0 V
-----------------------------------

In the same run the pass device read 3.37 V from gate to drain at
slow_cold, at the end of the first 10 us ramp: with the driver off, its
diode carries no current, the 5 pF gate capacitor lifts the gate with VIN
and VOUT is still at 0 V. A hold current of 0.6 to 5 nA from the start-up's
bias did not change the figure (3.37 V, signoff sim on commit 25dbf6a),
because the ramp needs about 2 uA to pull the gate down. A boost of 3 to
27 uA, fed from a copy of NHOLD and stolen by an NMOS on VOUT once VOUT
passes about 0.7 V, now holds the gate a full diode below VIN while the
output is low (2.59 V at fast_hot in signoff sim of the work tree with the
boost and the first release stage). The hold stays for the static case;
the pass copies it as 2.5 uA at most, under the divider's 5 uA.

1.30 Operating points that failed at ss, -40 C, 3.6 V
------------------------------------------------------

With the loop broken at PG and PG swept at ss, -40 C, 3.6 V, Newton, gmin
and source stepping failed from PG 0.30 to 1.9 V and at 3.40 V with the
earlier start-up (review F4). Split decks showed the cause in that
start-up and nowhere in bg_core, bg_amp or the loads: with the core off
the QK sink, its cascode and its mirror carried gmin-level currents of
1.3 to 1.6 pA, in the high state QK was saturated (VCE 8 mV) with its
cascode off, and the kick stack's inner nodes floated once NB came within
0.4 V of VIN. Without the start-up every sweep converged by plain Newton.
The rppd warning about vmax was a symptom of a diverging iterate, because
the kit leaves vmax at 9.9e9 V. With the redesigned start-up every point of
the same sweeps converges by Newton, in 5.5 to 7.5 s of CPU against an
abort after 58 to 551 s (scratch decks of the bandgap, extracted core).

1.31 A planted fault that left one wrong state
----------------------------------------------

The first fault planted for bg_states wired QS's bases to NB. The bench
then found one stable state, at PG 0.20 V with VREF at 3.48 V: the
working state was gone, so the count stayed at one. bg_states counts
states and does not judge which one remains, which the bg_started row of
bgstart does. The planted fault is now the earlier start-up's QK sink
added beside QS, which keeps the working state and brings back the
second state of review E1 (2 stable states at typical, 27 and 85 C,
VIN 3.6 V, in signoff sim of a patched copy). Its sweeps at typical, -40 C
fail to converge, on the sink's own gmin-level nodes (note 1.30), so in CI
the row gives no value there and signoff does not count the fault as
caught. It stays planted and on the pending list. The cut injector is
planted beside it for bg_states (startup_cut_states), which brings back the
zero-current state at all 9 points of typical (signoff sim of a patched
copy) and is caught.

1.32 A saturated npn stopped the whole-circuit transients
---------------------------------------------------------

In the first release stage QS took its base from the replica node, whose
drive far exceeded QS's collector current, so QS saturated hard at the
release. The supply run at typical, VIN 3.6 V and no load stopped with
"timestep too small" at 11.4 us, in the release, and the devices run at
slow_cold with QS named at 1.67 ms (signoff sim on commit 25dbf6a, and of
the work tree with the boost and the first release stage). With an NMOS in QS's place a scratch copy of the supply run went
through the release. QS is now a diode that takes only the excess of the
replica, and QM copies it, so QM's base drive follows what it can sink.

1.33 Detector and latch nodes of 1 to 2 fF
------------------------------------------

With the start-up mended, the supply runs at typical and fast_hot stopped
with "timestep too small" where VOUT passed 0.72 to 0.81 V, at the VDDC
detector's trip and the release of the level shifters. Their inner nodes
carried wire loads of 1 to 2 fF. With 10 fF on each the same run
(typical, VIN 3.6 V, no load) went on through 200 us in a scratch copy, and
every supply run since goes through. 10 fF is more than the wiring of such
a node alone, so the load stands in for capacitance that a drawn test
domain must carry, and it stays on the pending list (detector_loads). The
detector's trip point was not measured again after the change.

1.34 The drawn core's own bench with self-heating on
-----------------------------------------------------

The bg_core configuration extracted the layout itself, so its npn13G2 units
kept the kit's self-heating, which the project's extraction switches off
with selft=0. With the redesigned start-up the bg_vref operating point at
typical, VIN 3.3 V then failed in Newton, gmin and source stepping after
"The temperature limiting function received NaN", while the same bandgap
converged by Newton in bgstart. That configuration now simulates the
project's extraction, like klareg.toml, and its bench shares the bandgap
hints. A planted short in the drawn R1 can then no longer reach the bench,
because the project's extraction is made only from a layout that matches
its schematic, so that fault is now caught by LVS.

1.35 Figures that moved with the redesign, not traced
-----------------------------------------------------

In the .ci/run of commit d5397b9, 29 of the 1,094 vout operating points
still needed dynamic gmin stepping (24 at typical, -40 C, VIN 1.6 V, and 5
at slow_cold, -40 C), against 61 before the hints of the release and hold
nodes were refitted, and one (slow_cold, 10 mA, -40 C, VIN 3.6 V, sample
22) failed. For that sample the 16 main nodes set to the values of a
transient that settles in the working state, each group of hints left out
in turn, and 400 Newton iterations did not converge either, so the cause
was not found. The supply rejection at 10 kHz rose from 47.9 and 46.4 dB to
62.7 and 62.9 dB at typical and slow_cold, because a notch near 5 to 8 kHz
now lies beside the 10 kHz point (doc/plots/psr.png); at fast_hot it stayed
at 46.6 dB. The model's error at fast_hot rose from 0.31 to 0.67 mV. The
causes of both were not traced.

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
the rule of three times is met only marginally.

2.4 Driver degeneration
-----------------------

A 7.5 kOhm degeneration pushed VG out of the amplifier's range at the slow
corner, 85 C and VIN 1.6 V, where the unity-gain frequency fell to 34 kHz.
The driver keeps 5 kOhm.

2.5 Error-amplifier pole after the gain was raised
--------------------------------------------------

The gain of about 90 to 140 that centres the load term within plus or minus
5 mV raises the unity-gain frequency at 10 mA to 290 to 370 kHz. With a
2.1 MOhm link and a 19.5 uA tail the amplifier's output pole sat only 2.64
times above it at ss and -40 C, set by the link's own capacitance. A 22.5 uA
tail, a 1.8 MOhm link and a driver NMOS of half the width raise the ratio to
3.21 at that corner (scratch AC runs of the regulator path).

2.6 Gain margin at the bond-wire resonance
------------------------------------------

A single-pole loop is only 9.5 dB under unity at three times its unity-gain
frequency, so the loop gain at light load came within 10 dB of unity above
the crossover. A 5 pF capacitor from the pass gate to VIN adds the roll-off,
and the loop bench now prints the gain margin, the negative of the largest
gain above three times the unity-gain frequency.

2.7 Ideal load sinks in the DC benches
--------------------------------------

A plain 10 mA sink drove VOUT to about -2 V while the solver searched. The
DC benches now use the headroom load of the start-up bench, which cut the
Newton iterations of a gmin-stepped point from 1665 to 1171.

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

3.7 VLS set by its load
-----------------------

The 2 MOhm feed gave VLS about 0.3 uA, so VLS followed its load: 2.38 V at
VIN 2.6 V, and 2.987 V at ss, -40 C and 3.6 V against its limit of 3.0 V. The
lower nodes of the detector string were set by leakage whenever VLS sagged,
and the mux PMOS wells on VLS tied VREF, TAP and IPARK to it. VLS is now
regulated to four times VREF by a PMOS pass whose gate a diode holds within
about 1 V of VIN, driven by a small PMOS-pair loop. Every current of tm_domain
is a copy of IEA, so VLS rises with VREF. VLS is 2.44 to 2.46 V at VIN 3.6 V
and within about 10 mV of VIN at 1.6 V (scratch runs of the whole circuit at
the three corners).

3.8 CLR edge too slow at fast_hot
---------------------------------

The start-up at fast_hot stopped at 41 us as the detector node fell from
0.95 to 0.19 V through long, weakly driven devices. The detector now has a
defined pull-up of 0.19 uA, doubled while CLR is asserted, so the edge
regenerates, and its longest device is 10 um.

3.9 Test-mux wells and a floating IBT
-------------------------------------

The supply bench now prints the largest amount by which a terminal of a
test-mux transmission gate stands above its PMOS well. With the wells on VLS
it read 0.50 and 0.65 V in the two runs at VIN 1.6 V that finished (scratch
runs of the bench before note 4.12): VLS rises only once the bandgap runs
and falls to 0 V in each dip, while IBT floated up to 0.83 V before VLS rose
(its shunt is gated from VLS) and the tap stayed near half the held VOUT in
the dips. The wells now sit on VIN, and two NMOS diodes hold IBT at 1.2 to
1.9 V for 1 to 6 uA while the shunt is off, which keeps 3.6 V off the gates
of the shunt and of the NMOS half; at the 0.5 V of a read they draw 7 fA to
0.56 nA (scratch DC sweeps at ss, -40 C and ff, 85 C). In the supply bench
from all nodes at 0 VREF, IPARK and ATEST then stayed below the wells
throughout and IBT within 2 mV of them, but the tap stood 0.27 to 0.28 V
above VIN in the dip to 0.3 V at VIN 1.6 V, because the 1 uF output
capacitor holds VOUT and the divider holds the tap at half of it while VIN
falls (signoff sim of a scratch copy). No on-chip rail stays above the tap
there. In the .ci/run of commit 7e49fff IBT peaked at 1.08 to 1.60 V in the
11 supply runs that wrote data, the highest at slow_cold, VIN 3.6 V, well
inside the gate rating, and the runs at VIN 3.6 V read a forward bias of
0.001 V or less up to their stops, except fast_hot with no load, which
reached the dip to 0.3 V and read 0.279 V. The row supply_well_forward keeps
the bound of 0 V and stays listed.

3.10 Test reads
---------------

The testmode bench reads VREF, the divider tap and the bias current at ATEST
as a production tester does, on the whole circuit with the decoder
(rtl/tm_decoder.sv) in Icarus under ngspice's d_cosim. The transient starts
from the operating point at 10 mA, with VDDC on VOUT. TCK, TDI, TEN and
TRST_N reach the port at the corner's core level from the chip's pad
buffers through 500 Ohm, with 5 ns edges and a 10 MHz clock, and the
decoder's outputs reach the shifters at VDDC through 2 kOhm. The first cut
put the tester's 50 Ohm and 2 pF straight on the pins. Each corner of a
pin's waveform then cost about 30 time steps of the whole circuit, and each
run took 8 to 10 minutes of CPU time. Nothing analog hangs on the pins, and
the decoder's input load belongs to the logic in Icarus, so the pins now
carry no capacitor. The first 4 us of a run (reset and the park frame) took
3,499 time steps with 50 Ohm and 2 pF, 2,269 with 500 Ohm and 50 fF and
1,094 with 500 Ohm alone (signoff sim of scratch copies, typical, VIN
1.6 V). Its pin carries 20 pF throughout, the 100 MOhm meter
for the voltage reads and the 0.5 V force for the current read. After a
reset one frame is shifted for each path, and each read is taken at the end
of its wait, just before the next frame starts. The table below gives the
procedure (benches/test_pattern.tcl), with each wait counted from the edge
that applies the frame.

=====  ======  ===============  ======  ==========================================
Frame  Select  Tester           Wait    Read
=====  ======  ===============  ======  ==========================================
park   0       meter            100 us  none, ATEST settles at the park replica
VREF   1       meter            30 us   ATEST against VREF
tap    2       meter            30 us   ATEST against TAP
bias   3       force 0.5 V      10 us   force current against the IBT leg current
=====  ======  ===============  ======  ==========================================

The force is switched in 0.5 us after the bias frame is applied. Switched in
before the frame, while the tap path was still open, it pulled FB through
the 300 kOhm and raised VOUT by 8 mV. The drawn core's devices cannot be
probed, so the IBT leg current is taken as the sum of the DC terminal
currents of the mux devices on IBT (both halves of the switch, the shunt and
the clamp). The meter is switched out during the force, as on a tester.
Left on, it took 5 nA of the 1.43 uA read (-0.35% at typical).

The park replica settles through about 0.9 MOhm into the tester's 20 pF, a
time constant near 17 us, which sets the longest wait. With a 60 us wait
ATEST was still 20 mV under VREF when the VREF path opened, and VREF dipped
by 12 mV and VOUT by 23 mV (typical, VIN 1.6 V). Settled, the park still sat
6 to 8 mV under VREF, because the meter's 100 MOhm loads the replica by
about 0.9%, and VREF dipped by 5.6 to 9.1 mV and VOUT by 9.4 to 16.3 mV as
its path opened (signoff sim of commit e06e237 at the three corners, VIN 1.6
and 3.6 V). One more replica unit makes up for the meter. As the VREF path
opens, VREF now dips by 1.4 to 3.6 mV and VOUT by 2.3 to 7.6 mV, the most at
slow_cold.

The tap read is about 0.3% low at every corner. The meter draws 6 nA from
the tap through the 300 kOhm of the tap path and the switch, which is the
price of the isolation that the loop needs (note 3.11). While the VREF path
is open the meter also draws VREF down by about 1.3 mV, so the VREF read
agrees with the node to 0.01% but the node itself sits 0.2% under its
untested value. The largest VREF shifts come from the switching itself.
Closing the VREF switch as the tap frame is applied injects charge into
VREF, which dips by 3.5 to 9.3 mV for about 1 us, the most at VIN 3.6 V
where the selects swing to 2.45 V. As the bias frame is applied, IBT steps
from VSS to the ATEST level once its shunt lets go, which couples into the
mirror gate PG through the IBT legs and lifts VREF by 4.2 to 4.9 mV for a
few microseconds. VOUT moves by at most 3.9 mV in either event.

The table below gives the figures of the bench at 10 mA (signoff sim of
commit 72dfa3f, schematic blocks with the drawn bg_core). The read error is
the worst of the three reads, the shifts are the largest excursions of VREF
and VOUT from the start of each frame to its read, and the settling times
are those of each read to 0.1% of its value at the read.

=============  =====  ========  ========  ========  ==========  ==========  ==========  =====================
Corner         VIN    VREF      tap       bias      read error  VREF shift  VOUT shift  settling VREF, tap
                      read      read      read                                          and bias
=============  =====  ========  ========  ========  ==========  ==========  ==========  =====================
typical        1.6 V  -0.008%   -0.306%   -0.001%   0.306%      4.3 mV      3.2 mV      0.0, 7.0, 0.6 us
typical        3.6 V  -0.002%   -0.301%   -0.001%   0.301%      8.7 mV      3.8 mV      0.0, 3.0, 0.6 us
slow_cold      1.6 V  -0.009%   -0.333%   0.000%    0.333%      4.6 mV      5.8 mV      4.2, 6.3, 0.6 us
slow_cold      3.6 V  -0.001%   -0.328%   0.000%    0.328%      8.0 mV      7.6 mV      6.2, 0.0, 0.6 us
fast_hot       1.6 V  -0.007%   -0.279%   -0.039%   0.279%      4.2 mV      2.9 mV      1.8, 7.3, 0.6 us
fast_hot       3.6 V  -0.002%   -0.274%   -0.037%   0.274%      9.3 mV      2.9 mV      0.0, 4.6, 0.6 us
=============  =====  ========  ========  ========  ==========  ==========  ==========  =====================

A settling time of zero means that the read stood within 0.1% of its final
value as soon as its path opened. The park reaches 0.1% of its final value
92 to 96 us after it opens, and the bias read carries the clamp's current
of about 1 nA at fast_hot. Each run simulates 181 us and takes 8 to 10
minutes of CPU time, most of it in the 100 clock edges of each frame
(signoff sim, six runs, 56 minutes of CPU time in all).

3.11 Loop with the tap path open
--------------------------------

The loop bench runs with the tap shifter's input held at VDDC (tap_path = 1),
as the decoder holds it after a valid tap frame, and with 100 MOhm and 20 pF
on ATEST. The run gives no data unless the shifter has opened. Through the
300 kOhm of the tap path the tester's 20 pF loads FB, whose source
resistance is about 60 kOhm, with a pole near 22 kHz and a zero near 27 kHz.
Above them the loop gain is about 1.6 dB lower. The doublet costs up to 4
degrees of phase margin at 0.1 mA, where the unity-gain frequency lies near
it, and up to 0.9 dB of gain margin at 10 mA. The table below compares the
loop with the tap path closed and open (signoff sim of commit 72dfa3f, VIN at
the corner's own supply, own rows tester_phase_margin and
tester_gain_margin).

=============  =====  ======  =================  =================
Corner         VIN    Load    phase margin,      gain margin,
                              closed and open    closed and open
=============  =====  ======  =================  =================
typical        3.3 V  0.1 mA  74.7, 70.7 deg     11.6, 12.4 dB
typical        3.3 V  10 mA   74.0, 75.9 deg     12.2, 11.5 dB
slow_cold      1.6 V  0.1 mA  72.1, 69.0 deg     12.0, 12.3 dB
slow_cold      1.6 V  10 mA   72.0, 74.2 deg     12.5, 11.7 dB
fast_hot       3.6 V  0.1 mA  78.3, 74.3 deg     11.2, 11.9 dB
fast_hot       3.6 V  10 mA   78.2, 79.1 deg     11.2, 10.7 dB
=============  =====  ======  =================  =================

The smallest gain margin with the tap path open, 10.7 dB at fast_hot and
10 mA, leaves 0.7 dB over the bound of 10 dB.

The bench breaks the loop with 1 GH from FBO to FBI and drives FBI
through 1 F from an ideal source, so at AC the error amplifier's input does
not load FBO. In the closed loop FBO carries the gate of the 160u/1u input
device, whose gate-drain capacitance the gain stage multiplies. Against the
divider's source resistance of about 60 kOhm this makes a pole which the
bench leaves out, and it costs most phase at 10 mA, where the unity-gain
frequency lies nearest to it. The loop bench's phase-margin figures
therefore overstate the loop's phase margin. They are those of this note,
of notes 2.3 and 4.9, of the crossing table of section 6 and of row C8 of
the design review, and the figures of the sign-off's phase_margin and
tester_phase_margin rows, on which row R7 of the design review rests. A
break that keeps FBI's load on FBO (double injection at FB) would give the
loop's own figures. It has not been run in this project.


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

In the first cut the operating point failed at -40 C for VIN of 3.0 V and
above, at every process corner, with the bandgap held in its high state by
the shunts of the test domain on a VLS that its load set. Many solver
options and hints did not help, and failed runs were cut by a time-out. With
VLS regulated by a loop (note 3.7) and the shared hints of
benches/klareg_hints.inc, the point converges at every corner and condition
of vout_corners, although 29 of the 1,080 vout_mismatch runs still fail with
a singular matrix reported in an rppd string, most of them at -40 C. The transient
fallback is switched off in every bench (optran 1 1 1 0 0 0), so a run whose
operating point fails now stops within seconds and gives no value.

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

4.4 Operating-point hints
-------------------------

The old hint on VLS (2.9 V) stalled gmin stepping at ss, -40 C and 3.6 V once
VLS sat at 2.45 V. Partial hints turned out worse than none, because the
solver then starts from an inconsistent state. The hints are now one shared
file, benches/klareg_hints.inc, that covers every node setting a branch
current or a loop state, with its values given as functions of the bench's
supply and load. Nodes at a base-emitter voltage move by about 0.1 V over
temperature, so a fixed hint on them failed at -40 C. The mirror, pass and
driver gates, the bandgap amplifier, the start-up and the core's base and
diode nodes now follow process and temperature (note 4.15). Where Newton
still fails from the hints, gmin stepping finishes the job.

4.5 Dummy npn units made the operating point singular
-----------------------------------------------------

With the drawn core, every operating point fell back on dynamic gmin
stepping and took 30 s, even from a complete set of hints taken from the
solution. Leaving out the 112 dummy ring units, whose collector, base and
emitter are all on VSS, let Newton converge in 1.5 s (plain ngspice, typical,
VIN 1.6 V, 10 mA). Their internal nodes have no conductance at zero bias.
LVS leaves such units out too, so the simulated netlist of the drawn core
(make layout) drops them.

4.6 Whole-circuit transients on the drawn core
----------------------------------------------

With the drawn core, the start-up transients of the whole circuit stop with
"timestep too small" in the npn13G2 units under the 100 ns step limit: the
startup bench at typical at 104.6 us, the iq bench at 76.7 us, and most runs
of the supply bench, either in the first start at 75 to 84 us or on the
return from a dip. In a scratch copy of the failing supply run (typical,
VIN 3.6 V, no load), the same deck passes the first 150 us with a 50 ns
limit, and with the schematic core under the 100 ns limit. The limit was not
halved, because it doubles the run time of the transient benches and the
sign-off run already needs most of the CI budget. The rows stay on the
pending list.

Tolerances were tried next, in scratch copies of two failing decks. The
first transient of the startup bench at typical stops at 104.65 us with a
50 ns or 100 ns limit, while the VDDC detector flips and the bandgap is
settled; it passed to 120 us with abstol 1e-11, chgtol 1e-13, gmin 1e-11,
trapezoidal integration, or the extracted coupling capacitors left out, and
failed with itl4 = 100. The supply bench at fast_hot, VIN 3.6 V and no load
stops at 1.301 ms, 0.25 us into the return from the 1 ms dip to 0.6 V,
while the bandgap is still at near-zero current (VREF 0.07 V) and VIN rises
at 3 V/us; it passed to 1.4 ms with chgtol 1e-13, with abstol 1e-11 and
chgtol 1e-13 together, or without the coupling capacitors, and failed with
trapezoidal integration and with gmin 1e-11. signoff sim of every
whole-circuit transient with abstol 1e-11 and chgtol 1e-13 in the decks
then still stopped in 14 of 19 runs, on the return from each dip (1.30,
1.35, 1.65 and 2.16 ms), in the first start and in the startup bench at
typical, while iq gave 43.1 to 51.8 uA at the three corners. The supply
bench on the schematic core (signoff sim --schematic, VIN 3.6 V) stopped at
1.30125 ms too, so the stall is not caused by the extraction. Each change
moves the stall rather than removing it, so none was adopted for the start
and supply benches. The iq bench alone keeps abstol 1e-11: with it the 6 ms
transient ran through at typical, fast_hot and slow_cold (43.1 to 51.8 uA),
where it had stopped at 76.7 us.

4.7 Length of the supply runs
-----------------------------

The first form of the supply bench ran two sequences (the three dips, and a
switch-off with a 1 ms ramp back) and a copy of the bandgap without the test
domain, 24 runs in all. Its runs took up to 25 minutes each and made the
sign-off run take 117 minutes on eight cores, close to the 120 minutes that
CI allows. The bench now runs one sequence with the three dips and no copy,
and the ramp and dip benches run first, beside the operating points.

4.8 High state of the bandgap with the enlarged amplifier
---------------------------------------------------------

In 2 of 1,080 vout_mismatch runs at slow_cold with VIN 3.6 V the operating
point settled with VOUT at 3.60 and 3.56 V, and one bgstart sample at
slow_cold with VIN 3.6 V gave VREF of 3.28 V at its operating point. This is
the state of note 1.2, with PG low, every mirror leg on and the amplifier
pair in triode, which the enlarged bg_amp makes a DC solution again at
those samples. The start-up transients from all nodes at 0 reached the
working state at every corner that completed. The source string of the
IAMP legs is not re-sized yet, and the case is listed as high_state. In the
.ci/run of commit 8bccfd2, with the vout bench's shunt (note 4.11), the
solver settled there in 3 of the 1,080 runs, all at slow_cold, -40 C and
VIN 3.6 V. Note 1.19 gives a release that was tried and not kept.

4.9 Operating point at the slow corner: rppd strings and sweep points
---------------------------------------------------------------------

The loop bench at slow_cold failed its operating point at both loads, with
a singular matrix reported first in the park replica string of tm_mux, then
gmin and source stepping failing. The rppd units alone behave (a scratch DC
sweep of two units to plus and minus 3 kV at -40 C), so the cause is the
start: the inner nodes of the park string, the tap isolation string and
the divider started at 0 V between hinted ends. benches/string_hints.tcl
types out hints for them from the unit counts (benches/string_hints.inc,
compared with a fresh copy by the sign-off run). With them both loop points
at slow_cold converge after dynamic gmin stepping, in 52 and 58 s of a
signoff sim run, and give 72.0 and 72.1 degrees of phase margin and 12.0
and 12.5 dB of gain margin.

The same hints hurt the vout bench: with them 5 of 30 mismatch samples at
slow_cold, -40 C, VIN 1.6 V and 0.1 mA failed their operating point, and
of four of those rerun without them three converged (37 to 52 s each). So
only the loop and dropout benches include them. Hints for the other strings
(the VLS divider and detector string of tm_domain, the gain link of ldo_ea)
did not save the failing samples and were dropped.

The dropout sweep at -40 C stopped at VIN of about 1.22 V, after VOUT had
fallen 0.3 V under VIN with the pass device in triode, where gmin and
source stepping failed. Allowing 200 Newton iterations a sweep point (itl2)
only made that point run for over 20 minutes before it was stopped. The
sweep now ends at 1.3 V, which still holds the 1% crossing near 1.4 V, and
gives 0.203 V at -40 C and 0.185 V at 85 C (signoff sim at slow_cold).

4.10 Mismatch of VOUT by device group after the enlargement
-----------------------------------------------------------

The split of the review was repeated on the enlarged circuit: signoff sim of
the vout bench with --schematic (bg_core from its schematic), typical, 85 C,
VIN 1.6 V, 10 mA, 30 samples a group, in copies of the netlists where every
kit device outside the group carries mm_ok=0. The first run used a scratch
script; `make split` (benches/split.tcl) now writes the same copies and runs
the same bench, and gave the same sigma for the bg_amp load (0.636 mV) and
the divider (0.748 mV), the two groups rerun with it.
Sigma of VOUT by group:

=====================================  =============  ===============
Group                                  first cut      enlarged
=====================================  =============  ===============
bg_core npn array                      6.5 mV         5.29 mV
bg_amp pair                            3.2 mV         1.67 mV
bg_core resistors                      3.7 mV         1.61 mV
bg_core mirror legs                    2.9 mV         1.47 mV
ldo_ea pair                            1.1 mV         1.26 mV
ldo_ea load                            0.8 mV         1.16 mV
divider                                0.6 mV         0.75 mV
bg_amp load                            1.6 mV         0.64 mV
everything else                        below 0.3 mV   0.15 mV
=====================================  =============  ===============

The root sum of squares is 6.3 mV, against 8.3 mV measured whole in the
first cut. The npn array still dominates: its draw is 10% of IS per
instance, so halving its share again would take four times the 720 units.
The shares of the ldo_ea pair and load grew a little after the amplifier
was re-sized; their cause was not analysed.

4.11 A shunt for the mismatch operating points
----------------------------------------------

In the sign-off run 29 of the 1,080 vout_mismatch runs failed their
operating point, 19 at slow_cold, 6 at typical (all at -40 C) and 4 at
fast_hot, each with a singular matrix reported in an rppd string and then
gmin and source stepping failing. Of the solver options tried on one
failing sample (slow_cold, -40 C, VIN 1.6 V, 0.1 mA, plain ngspice on its
run folder), itl1 400, gminfactor 3, gminsteps 50, srcsteps 50, pivrel 1e-2
and pivtol 1e-15 still failed, and rshunt 1e13 converged in 17.7 s. That
shunt is 0.1 pS from every node to VSS, a tenth of the gmin that ngspice
already puts across each junction, and carries at most 0.36 pA a node
against 4 nA in the smallest npn unit. The vout bench now sets it.
signoff sim of the vout bench with 30 samples then gave a value in 359 of
360 runs at -40 C over the three corners and in all 240 at slow_cold, 27
and 85 C (1.1839 to 1.2234 V where the working state was reached); the one
failure is at slow_cold, VIN 3.6 V, 10 mA, and one sample at slow_cold,
VIN 3.6 V, 0.1 mA settled in the high state (VOUT 3.60 V, note 4.8). The
runs at typical and fast_hot, 27 and 85 C, were not rerun before the change
was committed. In the .ci/run of commit 8bccfd2 the row gave a value in
1,076 of 1,080 runs: 4 operating points failed (3 at fast_hot, 27 C, VIN
3.6 V, and the one above), 3 samples at slow_cold, -40 C, VIN 3.6 V settled
in the high state, and the other 1,073 lay from 1.1793 to 1.2234 V. The
transient benches do not use it, so a node left to leakage would still
show there.

4.12 Start-up benches began from the hints
------------------------------------------

ngspice starts a uic transient from the .nodeset values wherever a node has
no .ic: a two-capacitor deck with a .nodeset of 1 V on one node started its
transient at 1 V there. The startup, supply, devices and bgstart benches
include the operating-point hints for their operating points, so their
start-up transients began with the hinted nodes at their working voltages,
not from all nodes at 0 as their comments said: in a scratch run of the
supply bench at typical, VIN 1.6 V, the kick stack stood at 1.03 to 1.13 V
and the detector's bias node at -0.98 V 5 ns into the run, with VIN at
0.7 mV. Every start-up figure of earlier runs (the startup, supply, devices
and bgstart rows, the crossings of section 6 and the bg_startup_mismatch
attempts of note 1.17) was made that way. zero_start.tcl now types out an
.ic of 0 V for every hinted node (bandgap_zero.inc and klareg_zero.inc,
checked by signoff's rebuilt items), and those benches include it; an .ic
leaves their plain operating points alone. From all nodes at 0 the bandgap
bench settled in 74.9 and 49.3 us at fast_hot (VIN 1.6 and 3.6 V), 78.4 and
51.6 us at typical and 90.9 and 65.0 us at slow_cold, and the startup bench
in 119.7, 125.0 and 131.1 us at fast_hot, typical and slow_cold with every
preset path cleared (signoff sim of a scratch copy). VREF's start-up peak
at VIN 1.6 V rose to 0.621 to 0.650 V, over the 0.65 V of the supply row at
fast_hot (note 1.18).

4.13 Device convergence of the npn units in the transients
----------------------------------------------------------

Each unit of the npn array carries about 10 nA, and ngspice's convergence
test of a VBIC device compares each branch current with reltol times the
current plus abstol. With the kit's default abstol of 1 pA that holds the
current through a unit's 52 Ohm internal collector resistance (rci of the
Nx=1 card) to 0.05 nV, and the test includes the charge currents, so it
tightens further as the step is cut. Runs with every node saved showed what
the circuit did where the transients stopped: at the VDDC detector's edge
(104.7 us at typical and 116.7 us at slow_cold, VIN 1.6 V, the detector node
falling at 0.6 to 1 V/us while its buffer turned) and on the returns from
the dips (the kick stack's first node jumping 0.28 V in one 20 ns step as
VIN rose at 3 V/us). Each time the unit first in the list was named and the
step fell to 1e-19 s. abstol was tried on reproducers of those runs: 1e-10,
1e-9 and 1e-8 each passed some stops and met others elsewhere (1e-8 stopped
the slow_cold, VIN 3.6 V supply run at 47 us, earlier than 1e-9), and itl4
of 30 or 40 changed nothing. The startup, supply and devices benches now set
abstol to 1 nA, which completed the most runs of those tried: the startup
bench at all three corners, and the supply bench in 5 of its 12 runs, with 6
stopped and the operating point of one failing (the .ci/run of commit
0ca8d3c, as in signoff sim of a scratch copy). 1 nA is 50 nV across rci; the
node voltages are still held to reltol and vntol. Before note 4.12, with the
hinted start, the startup bench settled in 118.4 and 129.8 us at fast_hot
and slow_cold with 1 nA against 118.5 and 129.8 us with 1 pA. A larger
coupling capacitor on the detector node and gmin of 0.1 nS each passed one
stop too, and were not kept: the capacitor met other stops in the same set
of runs, and the gmin is a leakage of 0.1 nS on every junction, set only to
satisfy the solver. The other supply runs and both devices runs still stop,
mostly on the return from the 1 ms dip at VIN 3.6 V (1.301 ms), and in one
run in the first start at slow_cold, VIN 3.6 V (83.5 us).

4.14 A node shunt in the whole-circuit transients
-------------------------------------------------

The shunt of note 4.11 (0.1 pS from every node to VSS) was tried in the
startup, supply, devices and iq benches, together with the kick gates of
note 1.20. Before the core starts at VIN 3.6 V its nodes sit within 20 mV
of VSS, with femtoamperes in the npn units (a run with every node saved of
the devices bench at slow_cold, which stopped there at 7.94 us), and the
transients stopped in that state or on the first start. In the first
sign-off run of that scratch copy 11 of the 12 supply runs finished (5 of
12 in the .ci/run of 0ca8d3c), and the startup bench at slow_cold, which
had stopped at 84 us with the new kick gates alone, settled; the devices
run at slow_cold still stopped at 7.4 us. In the second run, with the
changes of note 1.20, only 3 of the 12 supply runs finished. Which change
moved which stop was not separated, and the shunt went with the kick
gates. It would also hold a node left to leakage near VSS in the
transients.

4.15 CPU time of the sign-off run
---------------------------------

The .ci/run of commit dc91ef0 used 217 minutes of CPU time in a clean
clone, over the 3 hours within which a run on two cores fits CI's 120
minutes. signoff sim of the vout bench alone took 97.5 CPU minutes, because
480 of its 1,094 operating points fell back on gmin stepping at 7 to 15 s
each, and every bgstart run on the 10 us ramp took about 65 s at slow_cold,
some 14 s of it in gmin stepping for the operating point and the rest in
the transient with its 20 ns step.

With every other hint set to its solution at slow_cold, -40 C, VIN 1.6 V
and 0.1 mA, Newton still failed from the shared hints on four nodes alone:
the bandgap mirror gate, the pass gate, the driver gate and the last kick
node, 70 to 150 mV off. At slow_cold and 85 C it failed even with every
hinted node at its solution, and converged once NA, NB, NQ2, IAMP, IEA and
the start-up's sink and cascode nodes were hinted too. Those had been left
unhinted because a fixed hint failed at -40 C. These hints, the bandgap
amplifier's and the start-up's now follow process and temperature, fitted
over the 36 corner, supply, load and temperature points of the vout row
(within 11 mV, the start-up's cascode nodes within 48 mV). The corner's
vcore stands for the process, and benches/temperature_hints.inc sets the
run's temperature and resets the circuit. In the .ci/run below 32 of the
1,094 vout runs fell back on gmin stepping, and every operating point
converged: vout_mismatch gave 1,080 values from 1.1793 to 1.2234 V, where 6
runs had failed and 6 had settled in the high state. The bandgap bench
converged by Newton in 39 of its 42 runs against 6. With only the bandgap's
mirror-gate and last kick-node hints changed, one of its slow_cold samples
had failed its operating point. At fast_hot and 85 C the hints on NA, NB
and NQ2 made all 124 vout runs fall back on gmin stepping, although they
lay within 3 mV of the solution, and Newton converged without all three,
while slow_cold at 85 C needs NQ2. An .if in the hints leaves them out at
the fast corner above 60 C. The base and diode hints stand in the regulator
benches alone, like the emitter and sense hints. With the hints of -40 C
the dropout sweep at slow_cold failed at its third point (2.58 V) after
gmin and source stepping, and with those of 27 C every point converged and
both dropout figures came out as before (0.2028 and 0.1852 V), so the
dropout bench keeps the hints of 27 C.

The bgstart bench now runs the 10 us ramp with the 100 ns step limit and
the 1 nA current tolerance of the whole-circuit benches (note 4.13). Rerun
in plain ngspice on the 42 run folders of the .ci/run of commit dc91ef0,
every settling time agreed with the 20 ns runs within 0.05 us, every branch
current to the printed digits, and every VREF peak within 0.7 mV, lower
with the coarser step. With the tolerance the 1 ms ramp at slow_cold, VIN
3.6 V peaks 0.26 mV lower (0.6206 V). A step limit of 200 ns on the 1 ms
ramp halved those runs but read that peak 1.7 mV low, and was not kept.

The .ci/run of commit c946e7c, with these changes, used 125 minutes of CPU
time and 18 minutes 44 seconds of wall time. Every other row figure agrees
with that of commit dc91ef0 within 0.03%, the bandgap start-up times within
0.05 us and bg_slow_ramp_peak within 0.26 mV. Two clean-clone CI runs of
one set of benches (commits c364269 and 838607e, between which only
documents changed) used 168 and 188 CPU minutes, so the figure varies by
about 10% between runs on this machine.

4.16 CPU time with the test reads
---------------------------------

The .ci/run of commit 4accffc, the first with the model, decoder, flow and
testmode benches, used 183.5 minutes of CPU time in a clean clone (26 min
21 s of wall time), over the 3 hours. Summed over their runs, the testmode
bench took 30.6 minutes, the loop bench 8.0 (12 runs), the step bench 5.5
and the model bench 3.7. The vout, supply and bgstart benches took 10 to
15% more than in the .ci/run of commit c946e7c, with more runs sharing the
cores.

The six loop runs with the tap path open took 54 to 172 s each against
10 s, because every operating point fell back on gmin and source stepping.
Their hints held the set node of the tap shifter at 0 V, where it sits at
VDDC once the shifter's input is high. With the hint at VDDC the six runs
converged by Newton and took 26 s in all, with the same figures (signoff
sim of a scratch copy).

The step bench ran its 20 us at the 5 ns step of its first argument, 4,107
time points a run. It now allows 50 ns between the breakpoints of its load
edges, 530 time points, and reads 6.47, 5.94 and 7.18 mV of undershoot
against 6.50, 5.89 and 7.13 mV (signoff sim of a scratch copy, typical,
slow_cold and fast_hot).

A testmode run takes 4,400 to 4,800 time steps of the whole circuit. Each
shifted TCK cycle costs 22, because every corner of the clock's waveform is
a breakpoint after which ngspice restarts with a tenth of the next interval
(note 3.10), and the switching after each apply edge about 500. A frame is
24 bits, and the park frame must come before the VREF read (note 3.10), so
neither count can fall further.

The .ci/run of commit 96911c8 used 161 minutes of CPU time and 23 minutes
25 seconds of wall time. Its testmode runs took 29.9 minutes, the loop runs
2.1 and the step runs 1.0. In that run 3 of the 12 supply runs finished,
against 5 in the .ci/run of commit c946e7c. The runs at fast_hot, VIN 1.6 V
now stop at 1.654 ms on the return from the 0.3 V dip. Between the two
commits tm_mux gained a park replica unit and CLR_N became a port of
klareg_open, and every operating-point figure of the regulator stayed the
same to the printed digits, so the stops of note 4.13 moved with the
changed matrix. The .ci/run of commit 2e0ab96, with two procs shared and
documents changed, gave the same values file and used 172 minutes of CPU
time in 25 minutes 19 seconds, 7% more than that of 96911c8.

4.17 CPU time after the start-up redesign
-----------------------------------------

With every supply and devices run going through its whole schedule, the
.ci/run of commit 216ff24 took 177 CPU minutes before its signoff step
stopped on a fault. Estimated from the run folders' times, vout took 43.5
minutes, supply 41.4 (8 runs), testmode 28.4, bgstart 24.0, devices 10.5
and bgstates 2.3. The devices bench repeated two of the supply runs, so the
supply bench now saves every device terminal and its post runs both
measurements, and the device rows take their figures from its runs at
VIN 3.6 V and 1 mA. The .ci/run of commit c54e7cf with that change and the
supply and slow-ramp rows at the two process extremes still took 196 CPU
minutes, every bench some 14% slower than in the earlier run. The supply
rows and the slow-ramp rows of bgstart now run at slow_cold only, the
corner of each row's worst figure in both runs, and fast_hot keeps the one
supply run that the device rows need. The 100 ns step limit of the
whole-circuit transients stays: with 0.5 us the supply run at fast_hot,
3.6 V and 1 mA stopped at 35.9 us (scratch copy).

5. Layout
=========

5.1 Wire loads refused by LVS
-----------------------------

LVS refuses the cparasitic wire loads of the schematic as ideal elements.
They left bg_core.spice once the core was drawn, and the extracted
capacitance (1,840 fF of wiring on the first drawn core) replaces them.

5.2 Resistor contacts and diffusion enclosures
----------------------------------------------

Rppd.c needs the resistor's contact exactly 0.20 um from the salicide block,
and the first cut had 0.22 um, so the poly contact moved. Cnt.c failed where
the mirror contacts filled the whole diffusion width and where the well-tie
contacts had no diffusion around them. The contacts are inset by 0.1 um and
the tie contacts sit in drawn diffusion. Sal.d and Sal.e failed at the short
trim unit with a fixed pitch, so the resistor pitch is the unit width plus
0.7 um.

5.3 Extracted npn units without selft=0
---------------------------------------

Magic's netlist gives the npn13G2 units no parameters, so the kit's default
of selft=1 applies. The whole-circuit operating point at slow_cold, -40 C
then stalled in dynamic gmin stepping for over 10 minutes with the message
that the temperature limiting function received NaN. The simulated netlist
of the drawn core carries selft=0 on every npn13G2, as the schematic does.
The bg_core configuration keeps Magic's netlist as signoff extracts it.

5.4 Device names of the drawn core
----------------------------------

The extracted core renumbers its devices, so the benches' probe of a core
mirror leg failed. Every bench now prints twice the current of the two-unit
IEA leg, measured in the ldo_ea input diode or in the bench load, as the core
leg current.

5.5 A layout fault that the extraction refuses
----------------------------------------------

The simulated netlist of the drawn core comes from signoff's extraction,
which refuses a layout that does not match the schematic. The R1 short
therefore rebuilds only the GDS, and bg_core's own row catches it on
signoff's extraction.

5.6 Wide-line spacing in the own rule script
--------------------------------------------

A KLayout boolean AND dropped the per-polygon properties, so notches inside
one polygon were counted as spaces between lines. The script now measures
the shrink-and-regrow result directly, and leaves notches to the kit's deck.


6. Crossings
============

`make crossings` ran the vout, loop and startup benches at 0.1 and 10 mA and
the bgstart bench at the crossings below, with every block as its schematic
(the crossings configuration gives bg_core no layout), on commit 0ca8d3c,
with the start-up transients from all nodes at 0 (note 4.12) and the 1 nA
current tolerance of note 4.13. The table below gives what each bench
printed. Runs that failed are listed as failures and are not mended yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VOUT at 0.1 / 10 mA
     - Phase margin, gain margin
     - Start-up (1 mA bench run at 0.1 / 10 mA)
     - Bandgap start-up
   * - ss, -40 C, VIN 1.6 V
     - 1.2073 / 1.2011 V
     - 72.1 and 71.9 deg, 12.0 and 12.2 dB
     - stopped with timestep too small at 71 us / at 146 us
     - 90.3 us
   * - ss, -40 C, VIN 3.6 V
     - 1.2074 / 1.2017 V
     - 69.2 and 69.4 deg, 12.5 and 12.5 dB
     - 93.6 us, presets cleared / stopped with timestep too small at 101 us
     - 63.9 us
   * - ff, 85 C, VIN 1.6 V
     - 1.1992 / 1.1896 V
     - 79.5 and 81.1 deg, 10.9 and 10.5 dB
     - 116.8 / 164.7 us, presets cleared
     - 74.2 us
   * - ss MOS, passives bcs, -40 C, VIN 1.6 V
     - 1.1992 / 1.1933 V
     - 74.7 and 75.3 deg, 11.7 and 11.6 dB
     - 104.8 / 138.5 us, presets cleared
     - 66.7 us
   * - ff MOS, passives wcs, 85 C, VIN 3.6 V
     - 1.2120 / 1.2028 V
     - 76.2 and 76.5 deg, 11.2 and 10.9 dB
     - 104.9 us, presets cleared / stopped with timestep too small at 109 us
     - 59.3 us

VOUT, the loop and the bandgap start-up hold at every crossing, and the
start-up of the whole circuit wherever the solver finishes. The failures
are the transient stalls of notes 4.6 and 4.13, with the schematic core
too: four of the ten start-up runs stop in the npn array. The operating
points with ss MOS against bcs passives, which had failed when the
crossings were first run, now converge. The case stays listed as crossings
in the pending list.


7. Model
========

The real-number model (model/klareg_model.sv) gives VOUT, VREF and the
divider tap from VIN, ILOAD and temperature, and the ATEST view of the four
test paths. Its parameters are fitted by the model bench from block runs at
the corner it runs at, so the model stands for that corner. The bench then
runs the model in Icarus and the whole circuit on transistors at the same 27
points, VIN 1.6, 2.5 and 3.6 V, ILOAD 0.1, 1 and 10 mA and -40, 27 and 85 C,
and prints the largest VOUT difference as model.vout_error (row model_error,
at most 3 mV).

7.1 Form
--------

VOUT is the lower of the regulated level and the supply less the drop across
the fully-on pass device:

::

   VOUT = min(D (VREF + VOS(T) + KV(T) (VIN - 2.5 V) - KI(T) sqrt(ILOAD)),
              VIN - ILOAD RON (1 + TCR (T - 27 C)))
   VREF = VREF(T) + KB (VIN - 2.5 V)
   TAP  = VOUT / D

D is the divider gain. VOS, KV and KI are the offset, line and load terms of
the error at the amplifier input. VREF(T), VOS, KV and KI are quadratics
through their values at -40, 27 and 85 C. In normal mode ATEST reads 0 V and
0 A. The four selects give VPARK, VREF and the tap as a voltage and IBIAS as
a current.

The plan's form, 2 VREF (1 + a ILOAD + b VIN), was changed in two places. A
load term linear in ILOAD left up to 1.06 mV of residual in a least-squares
fit of the regulator path at one temperature, against 0.31 mV for a term in
sqrt(ILOAD), because the driver NMOS sets the pass current with a square law
(scratch fit of the regulator path at typical). The amplifier offset, about
4 mV on VOUT at 27 C, has a term of its own. Carried by the VIN term it
would have given a line term of about 1.6 mV/V on VOUT, against the
0.26 mV/V that the path shows.

7.2 Parameters
--------------

Every parameter comes from one of three block runs at the run's corner, each
a single ngspice session that steps through its points with alterparam and
reset. The table below gives the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Points
   * - Bandgap
     - bandgap with the loads of the bandgap benches and its own hints, IBT
       held at 0.5 V as the tester holds ATEST
     - -40, 27 and 85 C at VIN 1.6, 2.5 and 3.6 V
   * - Regulator path
     - ldo_ea, ldo_driver and ldo_pass in their own loop, VREF and IEA from
       ideal sources at the bandgap run's values for the same point, with
       the supply resistance, bond wire, capacitor and load of the vout bench
     - the 27 grid points
   * - Dropout
     - the regulator path at VIN 1.4 V and 10 mA, VREF set to
       (VIN + 0.2 V) / D so that the loop saturates
     - -40, 27 and 85 C

The parameters are obtained as the table below gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Obtained from
   * - VREF_COLD, VREF_ROOM, VREF_HOT
     - VREF at VIN 2.5 V
     - bandgap run, a line in VIN fitted at each temperature
   * - VREF_LINE
     - VIN term of VREF (KB)
     - mean slope of those three lines
   * - DIVIDER
     - divider gain D
     - regulator path, mean of VOUT/FB over the 27 points
   * - OFFSET_*, LINE_*, LOAD_*
     - VOS, KV and KI at each temperature
     - regulator path, least squares of VOUT/D - VREF on 1, VIN - 2.5 V and
       -sqrt(ILOAD) over the nine points of each temperature
   * - RON_ROOM, RON_TC
     - on-resistance at 27 C and its temperature coefficient
     - dropout run, (VIN - VOUT)/ILOAD, a line in temperature
   * - VPARK
     - IPARK replica voltage
     - bandgap run, 27 C, VIN 2.5 V
   * - IBIAS
     - IBT current with IBT at 0.5 V
     - bandgap run, 27 C, VIN 2.5 V

The bench writes the fitted values as parameter overrides into its run folder
(klareg_model_params.svh), which benches/model_grid.sv includes when the
model is instantiated.

7.3 Figures
-----------

`signoff sim signoff/klareg.toml model --corner X --samples 0` ran at each
corner on commit 1f6724e, the three corners at once, with bg_core simulated
from its extracted layout and every other block from its schematic with
estimated wire loads. The table below gives the printed figures. Offset,
load and line terms are given as their effect on VOUT at 27 C, the load term
at 10 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - model.vout_error
     - 0.291 mV
     - 0.315 mV
     - 0.313 mV
   * - worst point (C, V, mA)
     - 85, 3.6, 1
     - 85, 1.6, 10
     - 85, 3.6, 1
   * - model.vref_error
     - 0.051 mV
     - 0.056 mV
     - 0.049 mV
   * - VOUT on transistors
     - 1.1939 to 1.2042 V
     - 1.2011 to 1.2119 V
     - 1.1896 to 1.2002 V
   * - D
     - 2.000
     - 2.000
     - 2.000
   * - VREF at -40, 27 and 85 C
     - 0.59988, 0.60031, 0.59985 V
     - 0.60244, 0.60364, 0.60385 V
     - 0.59832, 0.59827, 0.59742 V
   * - offset
     - 4.04 mV
     - 3.92 mV
     - 4.19 mV
   * - load term at 10 mA
     - 8.21 mV
     - 8.48 mV
     - 7.96 mV
   * - line term
     - 0.263 mV/V
     - 0.271 mV/V
     - 0.258 mV/V
   * - RON, TCR
     - 10.95 Ohm, 1334 ppm/K
     - 13.31 Ohm, 1035 ppm/K
     - 9.27 Ohm, 1546 ppm/K
   * - VPARK, IBIAS
     - 0.60031 V, 1.428 uA
     - 0.60365 V, 1.306 uA
     - 0.59827 V, 1.580 uA
   * - wall time
     - 82 s
     - 100 s
     - 79 s

Most of the error is the residual of the fitted form over the grid. The
regulator path run alone is within 0.05 to 0.08 mV of the whole circuit's
VOUT at every point (read from the runs' own logs). The whole-circuit
session takes 37 to 56 s of each run and the bandgap session about 20 s.
Two of the 27 whole-circuit points at slow_cold finish in dynamic gmin
stepping, none at the other corners.

7.4 Divider tap fault
---------------------

The planted fault tests/faults/divider_tap.patch moves the tap one rppd unit
towards VOUT, so three units sit above FB and five below and D falls to 1.6.
On a patched scratch copy of the project at commit 1f6724e, signoff sim at
typical gave the figures below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Without the fault
     - With the fault
   * - vout, VOUT at 0.1 / 10 mA (row vout_typical)
     - 1.2041 / 1.1968 V, met
     - 0.9633 / 0.9575 V, failed
   * - model, VOUT on transistors over the grid
     - 1.1939 to 1.2042 V
     - 0.9553 to 0.9634 V
   * - model, D and model.vout_error
     - 2.000, 0.291 mV
     - 1.600, 0.222 mV

The model follows the fault, because D is read from the path, so only
vout_typical catches it. In the fault's dropout run at -40 C the amplifier
input sits at about 0.78 V and runs out of headroom at VIN 1.4 V, so the
on-resistance reads 15.8 Ohm there against 10.9 Ohm at 27 C, and the line
fit gives a TCR of -2733 ppm/K. The grid never reaches dropout, so the
model error is not affected.

7.5 Dropout point and divider
-----------------------------

The first dropout run held VREF at 0.75 V, a target of 1.5 V, which
saturates the loop only for a divider of 2. Under the divider fault the path
still regulated there and the fit read 21 Ohm. VREF is now set from the
fitted divider, 0.2 V of target above VIN.

7.6 Printed values split by solver notes
----------------------------------------

ngspice writes its notes, such as the gmin-stepping messages, to stderr. With
both streams in one file a note landed inside a printed "vout = " line, and
the bench failed with no value at that point (slow_cold and fast_hot). Each
session now writes stderr to a file of its own, and both files are searched
for errors.

8. Test-mode decoder
====================

The decoder (tm_decoder) is the SystemVerilog block on VDDC that opens one
test path at a time through PATH[3:0], one select line for each level
shifter of the test mux. Its ports are kept in their order, because the
testmode bench connects them through d_cosim, which maps ports by position.

8.1 Frame
---------

A frame is shifted most significant bit first on TDI while TEN is high, and
is applied on the first rising TCK edge after TEN falls. It opens its path
only if exactly 24 bits were shifted and its fields hold the values below.
Any other frame closes every path, and so do TRST_N and CLR_N, both
asynchronous and active low. The bit count saturates at 25, so no longer
frame can wrap round to 24. The table below gives the fields.

=====  ========  ==================================================
Bits   Field     Value
=====  ========  ==================================================
23:8   key       16'h5AC3
7:6    reserved  0
5:2    trim      0
1:0    select    0 park, 1 VREF, 2 divider tap, 3 bias current
=====  ========  ==================================================

8.2 Bench
---------

The decoder bench runs in Icarus (benches/decoder_tb.sv, started by
decoder.tcl). It drives TCK at 25 MHz and moves TDI and TEN on the falling
edge, as the tester does, and reads ATEST from the test-pad view of the
real-number model. The model runs at VIN 1.0 V, in dropout, with VPARK set
to 0.45 V, so that park (0.45 V), VREF (0.6 V) and the tap (0.5 V) can be
told apart on the pad. Once the decoder is first reset, a monitor counts a
failure for every unknown (X or Z) value of PATH, for more than one open
path, and for any change other than on an apply edge or as a reset is
asserted. The random frames come from a fixed seed. The table below gives
the groups of checks and their counts in signoff sim of the decoder bench
on commit f2d65e0, which gave 6,981 checks and no failure in 0.7 s. The
counts include the monitor's three comparisons at each change of PATH.

.. list-table::
   :header-rows: 1
   :widths: 85 15

   * - Group
     - Checks
   * - reset at power-up by CLR_N alone and by TRST_N alone, and a valid frame while CLR_N is low
     - 5
   * - the pad's nodes apart from one another
     - 1
   * - valid frames of each select, from normal mode and from each open path, held through three idle cycles
     - 212
   * - frames of 1 to 64 bits (15 lengths, 23 and 25 among them), each ending in a valid frame's bits
     - 765
   * - every single-bit error of the key, with each select
     - 768
   * - every nonzero value of the reserved and trim bits
     - 756
   * - frames cut by TRST_N or CLR_N after 1 to 24 bits, or between TEN falling and the apply edge
     - 650
   * - TRST_N and CLR_N from each open path, with TCK low and high, held through a valid frame
     - 224
   * - 300 random frames, each after a valid one: one to three flipped key or field bits, a length other than 24, or random bits
     - 3,600

The bench was also run on scratch copies of the decoder. With the PATH
register left without a reset it gave 125 failures, the first at the
power-up check with PATH at xxxx. With the planted fault partial_key, which
compares only the upper byte of the key, it gave 98 failures, among key
errors and random frames. Copies without the length check, without the
reserved or the trim check, without either reset, with a synchronous reset,
or with a bit count that wraps at 32 each failed it too.

8.3 Flow
--------

flow/run.tcl takes the decoder through the stock OpenROAD flow (platform
ihp-sg13g2, sg13g2 standard cells) with its own configuration and SDC, and
then times the routed database with one Liberty corner loaded in each
openroad session. The flow repairs with both corners loaded. The flow's
extraction rules are nominal, so the timing scales the extracted R and C by
1.11 at the slow corner and by 0.89 at the fast one. The flow's `make lvs`
fails as installed and is not run, and the GDS is not checked by KLayout's
DRC deck. The table below gives the settings.

=======================  ================================================
Setting                  Value
=======================  ================================================
TCK                      40 ns, uncertainty 0.2 ns (setup), 0.05 ns (hold)
derate                   5%, early and late, on cell and net delays
inputs                   sg13g2_buf_4 drive, 5 ns plus or minus 5 ns after
                         the falling TCK edge (TDI, TEN, TRST_N, CLR_N)
outputs                  20 fF, settled within one TCK period
slow corner              1.08 V, 125 C, R and C times 1.11
fast corner              1.32 V, -40 C, R and C times 0.89
repair margins           0.1 ns, setup and hold
die and core             140 by 140 um, core 100 by 100 um
=======================  ================================================

CLR_N comes from the detector of tm_domain and is not related to TCK. While
it is asserted TEN is low, so every register's next state is its reset
state and a release near a TCK edge changes nothing. It is still given the
tester's input budget, so that recovery and removal are timed. The table
below gives the results of signoff sim of the flow bench on commit f2d65e0,
which took 55 s of wall time and 67 s of CPU time (two threads in the flow,
one in the timing).

=============================================  ==========  ==========
Figure                                         slow        fast
=============================================  ==========  ==========
setup slack, TEN to frame[19]                  13.507 ns   14.270 ns
recovery slack, CLR_N to PATH[2]               13.686 ns   14.345 ns
hold slack, PATH[1] to itself                  0.381 ns    0.130 ns
removal slack, TRST_N to frame[9]              15.174 ns   15.035 ns
=============================================  ==========  ==========

The setup slack is set by the inputs' launch on the falling edge, which
leaves them 15 ns of the period. Detailed routing ended with no violation
and check_antennas found no violating pin. The block has 139 cells (34
registers, 15 clock buffers and inverters and 16 repair buffers) at 30%
utilization of the core.

8.4 Decoder through supply ramps and dips
-----------------------------------------

The decoder was run once on the transistors through the ramp and dips of
the supply bench (benches/supply_events.inc), from all nodes at 0, in d_cosim
as in the testmode bench, with the port idle and TRST_N tied high through
500 Ohm to VDDC so that only CLR_N could reset it. The deck was a scratch
copy of the supply bench and is not part of the project. The table below
gives what signoff sim of it read at 1 mA on commit afc7adc.

=========================  ===========  ===========  ===========
Figure                     typical,     slow_cold,   fast_hot,
                           VIN 1.6 V    VIN 1.6 V    VIN 3.6 V
=========================  ===========  ===========  ===========
run length                 2.456 ms     1.654 ms     1.301 ms
decoder outputs            0 V          0 V          0 V
highest shifter output     0.149 V      0.164 V      0.105 V
VDDC as CLR_N released     0.80 V       0.89 V       0.72 V
highest ATEST              0.259 V      0.136 V      0.482 V
=========================  ===========  ===========  ===========

The decoder's outputs never left 0 and never went unknown (the output bridge
would show an unknown as half of VDDC), and no shifter output rose near the
mux thresholds. The slow_cold and fast_hot runs stopped with timestep too
small at the stops of the supply bench (note 4.16), after the first ramp and
the 0.6 V dip. The clear lets go of the decoder with VDDC between 0.72 and
0.89 V, lowest at the fast corner. TEN is low then, so the released
registers keep their reset state. ATEST rises while VLS is low, on the
first ramp and on the return from a dip, because the pull-down's gate comes
from the NOR on VLS. That matters to no read, which always follows a frame.
