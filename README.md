# klareg

klareg is a 1.2 V linear regulator for the core supply of a low-power
microcontroller, delivered as hard IP on IHP SG13G2. It runs from a battery
or I/O rail of 1.6 to 3.6 V, delivers 0 to 10 mA, and carries its own
current-mode (Banba) bandgap and a locked analog test mode. Every MOS device
is sg13_hv, every resistor rppd and every capacitor cap_cmim. The netlists
are SPICE subcircuits, one block a file, under `netlist/`.

## 1. Block diagram

The bandgap feeds the error amplifier, which drives the PMOS pass device
through a diode-loaded mirror. The test multiplexer opens one path at a time
onto the ATEST pad, behind level shifters that a clear holds closed while
the core supply is low.

```
 VIN ─┬──────────────┬───────────────────┬──────────────────┐
      │              │                   │                  │
 ┌────┴────┐  VREF ┌─┴──────┐  VG  ┌─────┴──────┐  PG  ┌────┴─────┐ VOUT, 200 pF on chip
 │ bandgap ├──────►│ ldo_ea ├─────►│ ldo_driver ├─────►│ ldo_pass ├──┬── 2 nH, 0.1 Ω ── 1 uF
 │ bg_core │  IEA  │        │◄─FB──┤            │      │ divider  │  │
 │ bg_amp  ├─────► └────────┘      └────────────┘      └────┬─────┘  │
 │ bg_start│ IBT, IPARK                                  FB, TAP     │
 └─────────┘                                                         │
 TCK TDI TEN TRST_N    ┌───────────┐   ┌──────────┐                  │
 (decoder not built) ─►│ tm_shift  ├──►│ tm_mux   ├── ATEST          │
                       │ x4        │   │ 4 paths  │                  │
                       └─────▲─────┘   └──────────┘        VDDC ◄────┘
                 tm_domain: VLS rail and CLR while VDDC is low
```

The test-mode decoder is not built yet. Until it is, every shifter input is
tied to VSS in the top cell, so no test path can open.

## 2. Results at the typical corner

The table below gives every figure of the specification's transistor rows
at the typical corner (tt, 27 C, VIN 3.3 V unless a condition says
otherwise). Every figure comes from the schematic netlists with estimated
wire loads, none from a layout, and was made by one run of `make bench` on
the netlists and benches of this commit (`signoff sim` of every bench at
`--corner typical --samples 0`). The rows run at typical alone here, whatever
corners they name. The bandgap benches got their shared loads after that
run, so the bg_dip_restart figures come from the CI sign-off run of this
commit at typical; the other bandgap figures are equal there to the digits
shown.

| Row | Condition | Limit | Figure | Status |
|-----|-----------|-------|--------|--------|
| vout_typical | 0.1 and 10 mA | 1.164 to 1.236 V | 1.1940 and 1.1789 V | met |
| vout_corners (typical only) | VIN 1.6 and 3.6 V, 0.1 and 10 mA | 1.164 to 1.236 V | 1.1758 to 1.1955 V | met at typical |
| dropout | 10 mA, 85 C | at most 300 mV | 177 mV | met at 85 C |
| dropout | 10 mA, -40 C | at most 300 mV | no value | operating point does not converge |
| phase_margin | 0.1 and 10 mA | at least 50 deg | 86.2 and 71.8 deg | met |
| psr | 10 kHz, 10 mA, VIN 1.8 and 3.6 V | at least 40 dB | 55.7 and 43.5 dB | met |
| undershoot | 1 to 10 mA, VIN 1.6 V | at most 40 mV | 11.9 mV | met |
| startup | VIN 0 to 1.6 V in 10 us, 1 mA | at most 200 us | 63.2 us | met |
| iq | no load, from a 6 ms transient | at most 60 uA | 26.0 uA | met |
| noise (stretch) | 10 Hz to 100 kHz, 10 mA | at most 60 uVrms | 240 uVrms | missed |
| bg_phase_margin | bandgap loop | at least 50 deg | 66.3 deg | met |
| bg_startup | VIN 1.6 and 3.6 V | at most 100 us | 12.9 and 10.2 us | met |
| bg_startup_off | VIN 1.6 and 3.6 V | at most 0.1 uA | 2.5e-7 and 5.9e-7 uA | met |
| bg_slow_ramp (own) | 1 ms ramp, VIN 1.6 and 3.6 V | at most 100 us | 0 and 0 us | met |
| bg_dip_restart (own) | dips to 0.6, 0.3, 0.9 V | at most 100 us | 4.00 and 4.46 us | met |
| startup_preset_closed (own) | shifters preset open | 0 paths | 0 paths | met |
| startup_preset_settled (own) | shifters preset open | 1 | 1 | met |

At the operating point the bandgap gives VREF = 0.5937 V, and one core leg
carries 2.993 uA (`signoff sim signoff/klareg.toml vout --corner typical`).
The vout, loop, psr, step and noise benches print that current as ibg
beside their figures, so a zero-current state is seen. The noise row is a stretch goal, printed and gating nothing. The
bandgap dominates the noise, and the VREF low-pass that would meet it is not
built.

The other corners, the mismatch row and the rows that are not built yet are
open. `signoff/pending` lists each of them with its reason.

## 3. Set-up

On a fresh machine with the tools of section 4, two commands do all the
set-up. The first runs the main job, the regulator's benches at the typical
corner, and prints the table above. It exits non-zero while a row at
typical is missed or gives no value. The second installs the packages that
the project uses and runs the tests as CI does.

```
apt-get install -y make tcl8.6 && make bench
.ci/run
```

`make test` runs `signoff run` on every configuration in `signoff/`, whole,
and then the project's own Tcl tests (`tclsh tests/all.tcl`).

## 4. Tools

The project needs the tools below. They are on this machine and are not
installed by `.ci/run`, apart from make and Tcl.

| Tool | Use |
|------|-----|
| `signoff` | sign-off of the project (`signoff help`) |
| ngspice 45 | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and OSDI libraries |
| tclsh 8.6 | bench measurements and tests |
| GNU make | `make bench`, `make test` |

`signoff` is the project's sign-off. The last line of `signoff run` states
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, so the design is not
signed off.

## 5. Run time

One vout run at slow_cold with mismatch takes about 7.8 s. This was measured
with `signoff sim signoff/klareg.toml vout --corner slow_cold --samples 2
--at vdd=1.6 --at iload=10m --at temp=-40 -j 1`, which made three runs (one
without mismatch and two samples) in 23.4 s of wall time while three other
simulations shared the machine. The plan allows at most 5 s a run, so that
the 1,080 runs of the mismatch row fit in 12 minutes on eight cores. At
7.8 s the row takes about 18 minutes. A run whose operating point does not
converge is cut off after 30 s, because the transient fallback of ngspice
would run on for minutes. The whole of `.ci/run` took 29.5 minutes of wall
time on eight cores, of which the sign-off run took 29.4 minutes.

## 6. Documents

| File | Content |
|------|---------|
| `doc/design_review.rst` | findings of the plan review and the runs that cover them |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `signoff/pending` | every open row, cell and planned fault |
