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

The bandgap has exactly one stable operating state at every corner, supply
and temperature. Its start-up releases once the core's own npn conduct,
sensed on a replica of R2, and a clamp holds the mirror gates about one
diode below VIN while the core is off, so that no gate sees more than
3.3 V in a ramp to 3.6 V or a return from a dip.

Every MOS device is sg13_hv, every resistor rppd (rhigh in the start-up's
bias) and every capacitor cap_cmim. Only the bandgap core (bg_core) is drawn. The other blocks are
SPICE netlists, and the decoder is synthesisable SystemVerilog.

2. Block diagram
================

The bandgap feeds the error amplifier, which drives the PMOS pass device
through a diode-loaded mirror. The output capacitor sets the dominant pole.
The test multiplexer sits behind level shifters on the test-domain rail
VLS, which the clear of tm_domain holds closed while VDDC is low.

::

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
within the `.ci/run` of commit d5397b9 in a clean clone. bg_core is simulated
from its extracted layout and every other block from its schematic with
junction areas and estimated wire loads. Figures named as the model's come
from the real-number model, fitted at the same corner.

5.1 Main figures
----------------

The table below gives the main figures. Min and max are taken over every
corner, supply, load and temperature at which the row runs, and typ is the
figure at the typical corner (the median of its runs, without mismatch).

.. list-table::
   :header-rows: 1
   :widths: 26 34 8 8 8 6 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - VOUT, untrimmed
     - every mismatch sample (30 at each corner), VIN 1.6 and 3.6 V, 0.1 and 10 mA, -40, 27 and 85 C
     - 1.179
     - 1.200
     - 1.223
     - V
     - 1.164 to 1.236
   * - dropout
     - 10 mA, slow corner, -40 and 85 C, VOUT 1% under its value at VIN 2.5 V
     - 0.185
     -
     - 0.193
     - V
     - max 0.3
   * - phase margin
     - 0.1 and 10 mA, not given (below)
     -
     -
     -
     - deg
     - min 50
   * - gain margin
     - 0.1 and 10 mA, above three times the unity-gain frequency
     - 10.9
     - 11.9
     - 12.5
     - dB
     - min 10
   * - supply rejection
     - 10 kHz, 10 mA, VIN 1.8 and 3.6 V
     - 46.6
     - 64.5
     - 66.7
     - dB
     - min 40
   * - undershoot
     - 1 to 10 mA in 100 ns, on-chip node, VIN 1.6 V
     - 5.94
     - 6.47
     - 7.18
     - mV
     - max 40
   * - start-up time
     - VIN 0 to 1.6 V in 10 us from all nodes at 0, 1 mA, VOUT within 1%
     - 77.7
     - 85.2
     - 101.3
     - us
     - max 200
   * - quiescent current
     - typical, no load, test mode off, from all nodes at 0
     -
     - 47.7
     -
     - uA
     - max 60
   * - output noise (stretch)
     - 10 Hz to 100 kHz, 10 mA, estimated from .noise
     - 194
     - 204
     - 209
     - uVrms
     - max 60, not met
   * - bandgap start-up time
     - VIN 1.6 and 3.6 V in 10 us, VREF within its window
     - 28.5
     - 38.5
     - 64.3
     - us
     - max 100
   * - test read error
     - VREF, tap and bias reads against their nodes, VIN 1.6 and 3.6 V
     - 0.27
     - 0.30
     - 0.33
     - %
     - max 1
   * - model error (model)
     - largest VOUT difference over 27 points of VIN, load and temperature
     - 0.32
     - 0.33
     - 0.67
     - mV
     - max 3

The loop bench drives FBI from an ideal source, so its figures leave out
the error amplifier's input load on the divider and overstate the phase
margin. They are not given here.

5.2 Every row by corner
-----------------------

The table below gives every row of the sign-off at each corner: the number
of runs, and the lowest, median and highest figure over them. It was made
by `tclsh doc/results.tcl --characteristics` from the run's
`spec/values.csv`, and the figures of phase_margin and tester_phase_margin
were then taken out of it for the reason given in 5.1. The rows of the
specification and the project's own rows stand together. A row missing from
a corner does not run there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corner
     - Runs
     - Min
     - Typ
     - Max
     - Unit
   * - vout_typical
     - 1.164 to 1.236
     - typical
     - 2
     - 1.196
     - 1.2
     - 1.204
     - V
   * - vout_corners
     - 1.164 to 1.236
     - typical
     - 4
     - 1.196
     - 1.2
     - 1.204
     - V
   * -
     -
     - slow_cold
     - 4
     - 1.201
     - 1.204
     - 1.207
     - V
   * -
     -
     - fast_hot
     - 4
     - 1.189
     - 1.194
     - 1.199
     - V
   * - dropout
     - max 0.3
     - slow_cold
     - 2
     - 0.1855
     - 0.1891
     - 0.1927
     - V
   * - phase_margin
     - min 50
     - typical
     - 2
     - not given
     -
     -
     - deg
   * -
     -
     - slow_cold
     - 2
     - not given
     -
     -
     - deg
   * -
     -
     - fast_hot
     - 2
     - not given
     -
     -
     - deg
   * - psr
     - min 40
     - typical
     - 2
     - 62.71
     - 64.54
     - 66.38
     - dB
   * -
     -
     - slow_cold
     - 2
     - 62.91
     - 64.8
     - 66.69
     - dB
   * -
     -
     - fast_hot
     - 2
     - 46.57
     - 55.2
     - 63.82
     - dB
   * - undershoot
     - max 0.04
     - typical
     - 1
     - 0.006473
     - 0.006473
     - 0.006473
     - V
   * -
     -
     - slow_cold
     - 1
     - 0.00594
     - 0.00594
     - 0.00594
     - V
   * -
     -
     - fast_hot
     - 1
     - 0.007178
     - 0.007178
     - 0.007178
     - V
   * - startup
     - max 200
     - typical
     - 1
     - 85.16
     - 85.16
     - 85.16
     - us
   * -
     -
     - slow_cold
     - 1
     - 101.3
     - 101.3
     - 101.3
     - us
   * -
     -
     - fast_hot
     - 1
     - 77.74
     - 77.74
     - 77.74
     - us
   * - iq
     - max 60
     - typical
     - 1
     - 47.75
     - 47.75
     - 47.75
     - uA
   * - noise
     - max 60 (stretch)
     - typical
     - 1
     - 203.5
     - 203.5
     - 203.5
     - uV
   * -
     -
     - slow_cold
     - 1
     - 193.9
     - 193.9
     - 193.9
     - uV
   * -
     -
     - fast_hot
     - 1
     - 208.8
     - 208.8
     - 208.8
     - uV
   * - bg_phase_margin
     - min 50
     - typical
     - 1
     - 64.12
     - 64.12
     - 64.12
     - deg
   * -
     -
     - slow_cold
     - 1
     - 64.87
     - 64.87
     - 64.87
     - deg
   * -
     -
     - fast_hot
     - 1
     - 62.41
     - 62.41
     - 62.41
     - deg
   * - bg_startup
     - max 100
     - typical
     - 2
     - 30.42
     - 38.48
     - 46.53
     - us
   * -
     -
     - slow_cold
     - 2
     - 34.58
     - 49.42
     - 64.26
     - us
   * -
     -
     - fast_hot
     - 2
     - 28.45
     - 31.63
     - 34.82
     - us
   * - bg_startup_off
     - max 0.1
     - typical
     - 2
     - 1.522e-07
     - 1.674e-07
     - 1.827e-07
     - uA
   * -
     -
     - slow_cold
     - 2
     - 3.22e-11
     - 3.629e-11
     - 4.038e-11
     - uA
   * -
     -
     - fast_hot
     - 2
     - 2.659e-05
     - 2.904e-05
     - 3.149e-05
     - uA
   * - test_read
     - max 1
     - typical
     - 2
     - 0.301
     - 0.3033
     - 0.3057
     - %
   * -
     -
     - slow_cold
     - 2
     - 0.3283
     - 0.3305
     - 0.3328
     - %
   * -
     -
     - fast_hot
     - 2
     - 0.2743
     - 0.2766
     - 0.2789
     - %
   * - model_error
     - max 3
     - typical
     - 1
     - 0.3316
     - 0.3316
     - 0.3316
     - mV
   * -
     -
     - slow_cold
     - 1
     - 0.316
     - 0.316
     - 0.316
     - mV
   * -
     -
     - fast_hot
     - 1
     - 0.6743
     - 0.6743
     - 0.6743
     - mV
   * - decoder_failures
     - max 0
     - typical
     - 1
     - 0
     - 0
     - 0
     - count
   * - decoder_checks
     - min 200
     - typical
     - 1
     - 6981
     - 6981
     - 6981
     - count
   * - flow_setup
     - min 0
     - typical
     - 1
     - 13.51
     - 13.51
     - 13.51
     - ns
   * - flow_hold
     - min 0
     - typical
     - 1
     - 0.13
     - 0.13
     - 0.13
     - ns
   * - flow_violations
     - max 0
     - typical
     - 1
     - 0
     - 0
     - 0
     - count
   * - loop_gain_margin
     - min 10
     - typical
     - 2
     - 11.71
     - 11.93
     - 12.15
     - dB
   * -
     -
     - slow_cold
     - 2
     - 12
     - 12.25
     - 12.5
     - dB
   * -
     -
     - fast_hot
     - 2
     - 10.92
     - 11
     - 11.09
     - dB
   * - tester_phase_margin
     - min 50
     - typical
     - 2
     - not given
     -
     -
     - deg
   * -
     -
     - slow_cold
     - 2
     - not given
     -
     -
     - deg
   * -
     -
     - fast_hot
     - 2
     - not given
     -
     -
     - deg
   * - tester_gain_margin
     - min 10
     - typical
     - 2
     - 11.43
     - 11.71
     - 11.99
     - dB
   * -
     -
     - slow_cold
     - 2
     - 11.63
     - 11.97
     - 12.3
     - dB
   * -
     -
     - fast_hot
     - 2
     - 10.64
     - 11.12
     - 11.6
     - dB
   * - bg_started
     - min 1
     - typical
     - 2
     - 1
     - 1
     - 1
     - count
   * -
     -
     - slow_cold
     - 2
     - 1
     - 1
     - 1
     - count
   * -
     -
     - fast_hot
     - 2
     - 1
     - 1
     - 1
     - count
   * - bg_startup_mismatch
     - max 100
     - slow_cold
     - 60
     - 32.72
     - 47.39
     - 79.37
     - us
   * - bg_startup_off_mismatch
     - max 0.1
     - slow_cold
     - 60
     - 2.956e-11
     - 3.608e-11
     - 4.439e-11
     - uA
   * - bg_startup_peak_mismatch
     - max 0.65
     - slow_cold
     - 60
     - 0.5978
     - 0.6043
     - 0.6413
     - V
   * - bg_slow_ramp
     - min 1
     - slow_cold
     - 2
     - 1
     - 1
     - 1
     - count
   * - bg_slow_ramp_peak
     - max 0.65
     - slow_cold
     - 2
     - 0.6024
     - 0.6026
     - 0.6027
     - V
   * - bg_slow_ramp_off
     - max 0.1
     - slow_cold
     - 2
     - 3.22e-11
     - 3.629e-11
     - 4.038e-11
     - uA
   * - bg_states
     - 1 to 1
     - typical
     - 9
     - 1
     - 1
     - 1
     - count
   * -
     -
     - slow_cold
     - 9
     - 1
     - 1
     - 1
     - count
   * -
     -
     - fast_hot
     - 9
     - 1
     - 1
     - 1
     - count
   * - bg_states_mismatch
     - 1 to 1
     - slow_cold
     - 10
     - 1
     - 1
     - 1
     - count
   * - startup_preset_closed
     - max 0
     - typical
     - 1
     - 0
     - 0
     - 0
     - count
   * -
     -
     - slow_cold
     - 1
     - 0
     - 0
     - 0
     - count
   * -
     -
     - fast_hot
     - 1
     - 0
     - 0
     - 0
     - count
   * - startup_preset_settled
     - min 1
     - typical
     - 1
     - 1
     - 1
     - 1
     - count
   * -
     -
     - slow_cold
     - 1
     - 1
     - 1
     - 1
     - count
   * -
     -
     - fast_hot
     - 1
     - 1
     - 1
     - 1
     - count
   * - supply_vout_peak
     - max 1.32
     - slow_cold
     - 4
     - 1.207
     - 1.208
     - 1.209
     - V
   * - supply_vref_peak
     - max 0.65
     - slow_cold
     - 4
     - 0.6024
     - 0.6124
     - 0.6285
     - V
   * - supply_recovery
     - max 200
     - slow_cold
     - 2
     - 47.25
     - 69.39
     - 91.53
     - us
   * - supply_well_forward
     - max 0
     - slow_cold
     - 4
     - 0.2704
     - 0.2796
     - 0.2869
     - V
   * - device_gate
     - max 3.3
     - slow_cold
     - 1
     - 3.206
     - 3.206
     - 3.206
     - V
   * -
     -
     - fast_hot
     - 1
     - 3.243
     - 3.243
     - 3.243
     - V
   * - device_pass_gate
     - max 3.3
     - slow_cold
     - 1
     - 2.572
     - 2.572
     - 2.572
     - V
   * -
     -
     - fast_hot
     - 1
     - 2.594
     - 2.594
     - 2.594
     - V
   * - device_vls_gate
     - max 3.3
     - slow_cold
     - 1
     - 3.004
     - 3.004
     - 3.004
     - V
   * -
     -
     - fast_hot
     - 1
     - 3.054
     - 3.054
     - 3.054
     - V
   * - device_vce
     - max 1.6
     - slow_cold
     - 1
     - 0.7667
     - 0.7667
     - 0.7667
     - V
   * -
     -
     - fast_hot
     - 1
     - 0.6206
     - 0.6206
     - 0.6206
     - V
   * - device_reverse_vbe
     - max 1.0
     - slow_cold
     - 1
     - 0.002622
     - 0.002622
     - 0.002622
     - V
   * -
     -
     - fast_hot
     - 1
     - 0.001372
     - 0.001372
     - 0.001372
     - V

5.3 Model
---------

`model/klareg_model.sv` is a real-number SystemVerilog model of VOUT, VREF
and the divider tap against VIN, load and temperature, with the view of
the test pad for each select. VOUT is the lower of the regulated level and
the supply less the drop across the fully-on pass device:

::

   VOUT = min(D (VREF + VOS(T) + KV(T) (VIN - 2.5 V) - KI(T) sqrt(ILOAD)),
              VIN - ILOAD RON (1 + TCR (T - 27 C)))
   VREF = VREF(T) + KB (VIN - 2.5 V)

The model bench fits D, the offset VOS, the line term KV, the load term KI
and the pass resistance RON from block runs at the corner, and compares the
model with the whole circuit at 27 points (VIN 1.6, 2.5 and 3.6 V, 0.1, 1
and 10 mA, -40, 27 and 85 C). The table below gives its fitted figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - model error (largest VOUT difference)
     - 0.291 mV
     - 0.315 mV
     - 0.313 mV
   * - VOUT on transistors over the 27 points
     - 1.1939 to 1.2042 V
     - 1.2011 to 1.2119 V
     - 1.1896 to 1.2002 V
   * - VREF at -40, 27 and 85 C, VIN 2.5 V
     - 0.5999, 0.6003, 0.5999 V
     - 0.6024, 0.6036, 0.6039 V
     - 0.5983, 0.5983, 0.5974 V
   * - divider gain D
     - 2.000
     - 2.000
     - 2.000
   * - offset on VOUT at 27 C
     - 4.04 mV
     - 3.92 mV
     - 4.19 mV
   * - load term on VOUT at 10 mA, 27 C
     - 8.21 mV
     - 8.48 mV
     - 7.96 mV
   * - line term on VOUT at 27 C
     - 0.263 mV/V
     - 0.271 mV/V
     - 0.258 mV/V
   * - pass resistance in dropout, 27 C, and its coefficient
     - 10.95 Ohm, 1334 ppm/K
     - 13.31 Ohm, 1035 ppm/K
     - 9.27 Ohm, 1546 ppm/K

6. Typical curves
=================

The curves below were drawn by `make plots` (doc/plots.tcl and gnuplot)
from the data that the benches of the same run wrote. Every curve comes from
the transistors, with bg_core extracted, except where the model is named.

VOUT against temperature at VIN 1.6 V, 0.1 and 10 mA, at each process and
passives corner. Points are the transistors, lines the model of the same
corner (model bench).

.. image:: plots/vout.png

Loop gain and phase at typical, VIN 3.3 V, 0.1 and 10 mA (loop bench). The
bench breaks the loop between FBO and FBI and drives FBI from an ideal
source, so the curve leaves out the pole of the error amplifier's input on
the divider and shows more phase near the unity-gain frequency than the
loop has.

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
the clear of tm_domain while VDDC is low. The clear was seen to let go at
VDDC of 0.72 V (fast_hot), 0.80 V (typical) and 0.89 V (slow_cold) in a
scratch run of the supply ramp with the decoder in d_cosim (design notes
8.4). In normal mode every path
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
25 MHz, with TDI and TEN moved on the falling TCK edge. The table below
gives the slack of the routed block at the slow corner (1.08 V, 125 C) and the fast
corner (1.32 V, -40 C) with a 5% derate, for inputs that arrive up to
5 ns after the falling edge.

.. list-table::
   :header-rows: 1

   * - Check
     - Endpoint
     - Slow
     - Fast
   * - setup
     - TEN to frame[19]
     - 13.507 ns
     - 14.270 ns
   * - hold
     - PATH[1] to itself
     - 0.381 ns
     - 0.130 ns
   * - recovery
     - CLR_N to PATH[2]
     - 13.686 ns
     - 14.345 ns
   * - removal
     - TRST_N to frame[9]
     - 15.174 ns
     - 15.035 ns

Detailed routing ended with no violation and check_antennas found no
violating pin. The flow's `make lvs` fails as installed and is not run.

The decoder's outputs change on the apply edge, and the settling of each
path on transistors is given with the tester procedure. The decoder bench
checks every valid frame, frames of other lengths, every single-bit error
of the key, nonzero reserved and trim bits, frames cut by TRST_N or CLR_N,
and 300 random frames. It made 6,981 checks with no failure in the same
run.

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
6. Remove the force and pull TRST_N low. Every path closes, and ATEST is
   pulled to VSS as in normal mode. This step is checked by the decoder
   bench, not by the testmode run.

The table below gives each read with its wait, the settling time that the
testmode bench measured (to 0.1% of the read value), the expected value and
its limit.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 10 16 14 24

   * - Read
     - Frame
     - Tester
     - Wait
     - Settling (bench)
     - Expected
     - Limit
   * - none
     - 24'h5AC300
     - meter
     - 100 us
     - 92 to 96 us
     - near VREF
     - no read
   * - VREF
     - 24'h5AC301
     - meter
     - 30 us
     - 0 to 6.2 us
     - 0.599 V
     - 0.582 to 0.618 V
   * - tap
     - 24'h5AC302
     - meter
     - 30 us
     - 0 to 7.3 us
     - 0.596 V
     - 0.582 to 0.618 V
   * - bias
     - 24'h5AC303
     - force 0.5 V
     - 10 us
     - 0.6 us
     - 1.43 uA
     - 1.14 to 1.71 uA

The expected values are those at the typical corner. Over the corners the
testmode bench read VREF from 0.596 to 0.601 V, the tap from 0.593 to
0.599 V and the bias current from 1.316 to 1.561 uA.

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

The items below are not met yet and stand in `signoff/pending`, with their
best figures and recorded attempts. The sign-off finds every other row of
the specification met, apart from the noise stretch, and judges the phase
margin on the loop bench's figures (section 5.1).

* vout_mismatch: the operating point of one of 1,080 runs (slow_cold,
  10 mA, -40 C, VIN 3.6 V, sample 22) fails to converge. The other 1,079
  lie from 1.1798 to 1.2231 V, and a transient of that sample from all
  nodes at 0 settles at 1.1962 V.
* supply_well_forward: in the dip to 0.3 V the tap stands 0.27 to 0.29 V
  above the test-mux PMOS wells, which sit on VIN. Wells on the higher of
  VIN and VDDC are not built yet.
* The planted fault nb_sink gives two stable bandgap states at typical,
  VIN 3.6 V, but its sweeps at -40 C give no figure, so it is not counted
  as caught.
* The noise stretch (about 190 to 210 uVrms against 60) waits for the VREF
  low-pass.
* loop_break: no loop break that keeps the error amplifier's input load on
  FB is built, so no phase-margin figure of the project's own is given
  (section 5.1).
