.. ----------------------------------------------------------------------------
.. datasheet.rst    klareg datasheet
.. ----------------------------------------------------------------------------

=================
klareg datasheet
=================

1. Description
==============

klareg is a 1.2 V linear regulator for the core supply of a low-power
microcontroller, delivered as hard IP on IHP SG13G2. It runs from a battery
or I/O rail of 1.6 to 3.6 V and delivers 0 to 10 mA. Its reference is a
current-mode (Banba) bandgap near 0.6 V with a 1:8 npn13G2 common-centroid
array, which the regulator doubles through an rppd divider. VOUT is held
within 3% of 1.2 V without trim, over mismatch, at the bottom of the supply
and from -40 to 85 C.

A locked test mode routes VREF, the divider tap or a bias current of the
bandgap to the ATEST pad. It opens only after a 24-bit frame with a fixed
key is shifted into the serial test port, and it closes on any other frame,
on TRST_N and while the core supply is low.

Every MOS device is sg13_hv, every resistor rppd and every capacitor
cap_cmim. Only the bandgap core (bg_core) is drawn. The other blocks are
SPICE netlists, and the decoder is synthesisable SystemVerilog.

2. Block diagram
================

The bandgap feeds the error amplifier, which drives the PMOS pass device
through a diode-loaded mirror. The output capacitor sets the dominant pole.
The test multiplexer sits behind level shifters on the test-domain rail
VLS, which the clear of tm_domain holds closed while VDDC is below 0.9 V.

.. code-block:: none

    VIN ─┬──────────────┬───────────────────┬──────────────────┐
         │              │                   │                  │
    ┌────┴────┐  VREF ┌─┴──────┐  VG  ┌─────┴──────┐  PG  ┌────┴─────┐ VOUT, 200 pF on chip
    │ bandgap ├──────►│ ldo_ea ├─────►│ ldo_driver ├─────►│ ldo_pass ├──┬── 2 nH, 0.1 Ω ── 1 uF
    │ bg_core │  IEA  │        │◄─FB──┤            │      │ divider  │  │
    │ bg_amp  ├─────► └────────┘      └────────────┘      └────┬─────┘  │
    │ bg_start│ IBT, IPARK                                  FB, TAP     │
    └─────────┘                                                         │
    TCK TDI TEN  ┌────────────┐  ┌──────────┐  ┌──────────┐             │
    TRST_N ─────►│ tm_decoder ├─►│ tm_shift ├─►│ tm_mux   ├── ATEST     │
                 │ VDDC       │  │ x4       │  │ 4 paths  │             │
                 └─────▲──────┘  └────▲─────┘  └──────────┘             │
                       └── CLR_N ─ tm_domain: VLS, CLR ── VDDC ◄────────┘

3. Ports
========

The top cell klareg has the ports below. VDDC is the supply of the test
port and the input side of the level shifters. The chip ties it to VOUT.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 58

   * - Port
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 1.6 to 3.6 V
     - battery or I/O rail
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VOUT
     - output
     - 1.2 V
     - regulated core supply, 0 to 10 mA
   * - VDDC
     - supply
     - 1.08 to 1.32 V
     - test-port logic and level-shifter inputs, tied to VOUT
   * - ATEST
     - analog
     - VIN
     - test pad, pulled to VSS in normal mode
   * - TCK
     - input
     - VDDC
     - test clock, up to 25 MHz
   * - TDI
     - input
     - VDDC
     - test data, sampled on the rising TCK edge
   * - TEN
     - input
     - VDDC
     - frame enable, high while a frame is shifted
   * - TRST_N
     - input
     - VDDC
     - asynchronous reset of the test port, returns to normal mode

4. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - VIN
     - 1.6 to 3.6 V
   * - load current
     - 0 to 10 mA
   * - junction temperature
     - -40 to 85 C
   * - output network
     - 200 pF on chip, then 2 nH and 0.1 Ohm of bond wire to 1 uF with
       10 mOhm ESR off chip
   * - test port levels
     - VDDC, edges of a few ns, TCK up to 25 MHz

The corners below are those of the sign-off. The slow and fast corners
carry the kit's worst and best cases of rppd, cap_cmim and npn13G2 (wcs
and bcs) and the VDDC level of the core logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives and npn
     - VIN
     - Temperature
     - VDDC
   * - typical
     - tt
     - typical
     - 3.3 V
     - 27 C
     - 1.2 V
   * - slow_cold
     - ss
     - wcs
     - 1.6 V
     - -40 C
     - 1.08 V
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 85 C
     - 1.32 V

A row may set VIN, load or temperature of its own at each corner (for
example vout_mismatch runs -40, 27 and 85 C at VIN 1.6 and 3.6 V at every
corner). The conditions of each row are in the sign-off configuration.

5. Electrical characteristics
=============================

Every figure of this section comes from `signoff run signoff/klareg.toml`
within the `.ci/run` of commit @CI@ in a clean clone. bg_core is simulated
from its extracted layout and every other block from its schematic with
junction areas and estimated wire loads. Figures named as the model's come
from the real-number model, fitted at the same corner.

5.1 Main figures
----------------

The table below gives the main figures. Min and max are taken over every
corner, supply, load and temperature at which the row runs, and typ is the
figure at the typical corner.

@MAIN@

5.2 Every row by corner
-----------------------

The table below gives every row of the sign-off at each corner: the number
of runs, and the lowest, median and highest figure over them. It was made
by `tclsh doc/results.tcl --characteristics` from the run's
`spec/values.csv`. The rows of the specification and the project's own rows
stand together. A row missing from a corner does not run there.

@CHARACTERISTICS@

5.3 Model
---------

`model/klareg_model.sv` is a real-number SystemVerilog model of VOUT, VREF
and the divider tap against VIN, load and temperature, with the view of
the test pad for each select. VOUT is the lower of the regulated level and
the supply less the drop across the fully-on pass device:

.. code-block:: none

   VOUT = min(D (VREF + VOS(T) + KV(T) (VIN - 2.5 V) - KI(T) sqrt(ILOAD)),
              VIN - ILOAD RON (1 + TCR (T - 27 C)))
   VREF = VREF(T) + KB (VIN - 2.5 V)

The model bench fits D, the offset VOS, the line term KV, the load term KI
and the pass resistance RON from block runs at the corner, and compares the
model with the whole circuit at 27 points (VIN 1.6, 2.5 and 3.6 V, 0.1, 1
and 10 mA, -40, 27 and 85 C). The table below gives its fitted figures.

@MODEL@

6. Typical curves
=================

The curves below were drawn by `make plots` (doc/plots.tcl and gnuplot)
from the data that the benches of the same run wrote. Every curve comes from
the transistors, with bg_core extracted, except where the model is named.

VOUT against temperature at VIN 1.6 V, 0.1 and 10 mA, at each process and
passives corner. Points are the transistors, lines the model of the same
corner (model bench).

.. image:: plots/vout.png

Loop gain and phase at typical, VIN 3.3 V, 0.1 and 10 mA (loop bench).

.. image:: plots/loop.png

Supply rejection from VIN to VOUT at typical, 10 mA (psr bench).

.. image:: plots/psr.png

Start-up from all nodes at 0 on a 10 us ramp of VIN to 1.6 V with a 1 mA
load, at each corner (startup bench).

.. image:: plots/startup.png

On-chip VOUT for a load step from 1 to 10 mA and back with 100 ns edges at
VIN 1.6 V, at each corner (step bench).

.. image:: plots/step.png

7. Test port
============

The test port is a serial interface on VDDC. A frame is shifted most
significant bit first on TDI while TEN is high, and TDI is sampled on the
rising edge of TCK. On the first rising TCK edge after TEN falls the frame
is applied. A frame opens its path only if exactly 24 bits were shifted,
the key is 16'h5AC3 and the reserved and trim bits are zero. Any other
frame closes every path. TRST_N, low, closes every path at once, and so does
the clear of tm_domain while VDDC is below 0.9 V. In normal mode every path
is closed and ATEST is pulled to VSS. The table below gives the frame.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Bits
     - Field
     - Value
   * - 23:8
     - key
     - 16'h5AC3
   * - 7:6
     - reserved
     - 0
   * - 5:2
     - trim
     - 0, reserved for a later trim of VREF
   * - 1:0
     - select
     - 0 park, 1 VREF, 2 divider tap, 3 bias current

The port's timing is that of the routed decoder (flow bench): TCK up to
25 MHz, with TDI and TEN moved on the falling TCK edge. The table below gives the
slack of the routed block at the slow corner (1.08 V, 125 C) and the fast
corner (1.32 V, -40 C) with a 5% derate, for inputs that arrive up to
5 ns after the falling edge.

@TIMING@

A valid frame opens its path within one TCK period of the apply edge. The
level shifters and the multiplexer then switch within about 1 us. The
decoder bench checks every valid frame, frames of other lengths, every
single-bit error of the key, nonzero reserved and trim bits, frames cut by
TRST_N or CLR_N, and 300 random frames: @DECODER@.

8. Tester procedure
===================

The procedure reads VREF, the divider tap and the bias current at ATEST.
VIN may be anywhere from 1.6 to 3.6 V and the load anywhere from 0 to
10 mA. The tester pin on ATEST carries 20 pF. Voltages are read with a
100 MOhm meter, and the current is read with the pin forced to 0.5 V and
the meter switched out.

1. Hold TRST_N low for at least one TCK period with TEN low, then raise it.
2. Shift the park frame 24'h5AC300 and apply it. ATEST then settles at the
   park replica, close to VREF, so that the VREF path shares no charge when
   it opens. Wait 100 us.
3. Shift and apply the VREF frame 24'h5AC301. Wait 30 us and read ATEST.
4. Shift and apply the tap frame 24'h5AC302. Wait 30 us and read ATEST.
5. Shift and apply the bias frame 24'h5AC303. Switch the force of 0.5 V onto
   ATEST 0.5 us after the apply edge, never before it, because the force on
   an open tap path would pull FB through 300 kOhm. Wait 10 us and read the
   current that the force sinks.
6. Remove the force and pull TRST_N low. Every path closes and ATEST returns
   to VSS.

The table below gives each read with its wait, the settling time that the
testmode bench measured (to 0.1% of the read value), the expected value and
its limit.

@TESTER@

The VREF and tap limits are the window that VOUT must hold, divided by the
divider gain of two. The tap reads about 0.3% low, because the meter draws
6 nA through the 300 kOhm of the tap path. The bias limit is the typical
value plus or minus 20%. It holds the corner figures, 1.316 uA at slow_cold
(-40 C) to 1.561 uA at fast_hot (85 C), with room for mismatch of the IBT
legs, which was not simulated. The testmode bench checks each read against
its internal node (row test_read, at most 1%).

9. Layout
=========

Only bg_core is drawn, by `layout/bg_core.tcl` in Magic: an array of 24 by
30 npn13G2 units from the kit's cell library (80 Q1 on a common centroid
among 640 Q2) inside a ring of dummy units, a row of interleaved rppd
segments with end dummies, and a row of mirror units with dummies at both
ends. It measures 248.45 by 277.99 um. The kit's DRC deck, LVS and the
project's own check of the LU.b and wide-line spacing rules are clean
(`signoff run signoff/bg_core.toml`). The picture was drawn by KLayout
(`make layout/bg_core.png`).

.. image:: ../layout/bg_core.png

10. Open items
==============

The rows below are not met yet and stand in `signoff/pending`, with their
best figures and recorded attempts. Every row of the specification is met,
apart from the noise stretch.

@OPEN@
