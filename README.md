# klareg

klareg is a 1.2 V linear regulator for the core supply of a low-power
microcontroller, delivered as hard IP on IHP SG13G2. It runs from a battery
or I/O rail of 1.6 to 3.6 V, delivers 0 to 10 mA, and carries its own
current-mode (Banba) bandgap and a locked analog test mode. Every MOS device
is sg13_hv, every resistor rppd (rhigh in the start-up's bias) and every
capacitor cap_cmim. The netlists are SPICE subcircuits, one block a file,
under `netlist/`.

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
 TCK TDI TEN  ┌────────────┐  ┌──────────┐  ┌──────────┐             │
 TRST_N ─────►│ tm_decoder ├─►│ tm_shift ├─►│ tm_mux   ├── ATEST     │
              │ VDDC       │  │ x4       │  │ 4 paths  │             │
              └─────▲──────┘  └────▲─────┘  └──────────┘             │
                    └── CLR_N ─ tm_domain: VLS, CLR ── VDDC ◄────────┘
```

Only bg_core is drawn. Its layout is typed out by `layout/bg_core.tcl` in
Magic: an array of 24 by 30 npn13G2 units from the kit's cell library (80 Q1
on a common centroid among 640 Q2) inside a ring of dummy units, a row of
interleaved rppd segments with end dummies, and a row of mirror units with
dummies at both ends. Every bench simulates the extracted core.

![bg_core layout](layout/bg_core.png)

The test-mode decoder (`rtl/tm_decoder.sv`) is synthesisable
SystemVerilog on VDDC. A valid 24-bit frame with the key 16'h5AC3 opens one
of the four paths, and any other frame, TRST_N or CLR_N closes them all. The
SPICE top cell `klareg` ties the decoder's outputs low, as they are in
normal mode after reset, so every regulator bench runs with the test mode
off. The testmode bench runs the decoder itself in Icarus under ngspice's
d_cosim against the transistors, and the flow bench takes it through the
kit's stock OpenROAD flow.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics at
each corner, the typical curves, the test port and the tester procedure.

## 2. Results by corner

Every figure below comes from one run of `.ci/run` in a clean clone of
commit d5397b9, whose `signoff run signoff/klareg.toml` simulated bg_core
from its drawn layout and every other block from its schematic with
estimated wire loads. The verdict was SIGNOFF OPEN: every row that failed
stands in `signoff/pending`. Every start-up transient begins from all nodes
at 0 V (design notes 4.12).

The table below gives every row that gave a figure: the worst figure at
each corner, and the least margin to the limit over the corners. It was
made by `tclsh doc/results.tcl` from the run's `spec/values.csv`. A dash
marks a corner where the row does not run. vout_mismatch is left out of the
table because one of its 1,080 runs gave no figure (below). The figures of
phase_margin and tester_phase_margin were taken out of it. The loop bench
drives FBI from an ideal source, so its figures leave out the error
amplifier's input load on the divider and overstate the phase margin. They
are not given here.

| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| vout_typical | 1.164 to 1.236 V | 1.196 | - | - | 0.0323 |
| vout_corners | 1.164 to 1.236 V | 1.196 | 1.207 | 1.189 | 0.0252 |
| dropout | at most 0.3 V | - | 0.1927 | - | 0.107 |
| phase_margin | at least 50 deg | not given | not given | not given | not given |
| psr | at least 40 dB | 62.71 | 62.91 | 46.57 | 6.57 |
| undershoot | at most 0.04 V | 0.006473 | 0.00594 | 0.007178 | 0.0328 |
| startup | at most 200 us | 85.16 | 101.3 | 77.74 | 98.7 |
| iq | at most 60 uA | 47.75 | - | - | 12.3 |
| noise (stretch) | at most 60 uV | 203.5 | 193.9 | 208.8 | -149 |
| bg_phase_margin | at least 50 deg | 64.12 | 64.87 | 62.41 | 12.4 |
| bg_startup | at most 100 us | 46.53 | 64.26 | 34.82 | 35.7 |
| bg_startup_off | at most 0.1 uA | 1.827e-07 | 4.038e-11 | 3.149e-05 | 0.1 |
| test_read | at most 1 % | 0.3057 | 0.3328 | 0.2789 | 0.667 |
| model_error | at most 3 mV | 0.3316 | 0.316 | 0.6743 | 2.33 |
| decoder_failures | at most 0 count | 0 | - | - | 0 |
| decoder_checks | at least 200 count | 6981 | - | - | 6.78e+03 |
| flow_setup | at least 0 ns | 13.51 | - | - | 13.5 |
| flow_hold | at least 0 ns | 0.13 | - | - | 0.13 |
| flow_violations | at most 0 count | 0 | - | - | 0 |
| loop_gain_margin | at least 10 dB | 11.71 | 12 | 10.92 | 0.918 |
| tester_phase_margin | at least 50 deg | not given | not given | not given | not given |
| tester_gain_margin | at least 10 dB | 11.43 | 11.63 | 10.64 | 0.639 |
| bg_started | at least 1 count | 1 | 1 | 1 | 0 |
| bg_startup_mismatch | at most 100 us | - | 79.37 | - | 20.6 |
| bg_startup_off_mismatch | at most 0.1 uA | - | 4.439e-11 | - | 0.1 |
| bg_startup_peak_mismatch | at most 0.65 V | - | 0.6413 | - | 0.00866 |
| bg_slow_ramp | at least 1 count | - | 1 | - | 0 |
| bg_slow_ramp_peak | at most 0.65 V | - | 0.6027 | - | 0.0473 |
| bg_slow_ramp_off | at most 0.1 uA | - | 4.038e-11 | - | 0.1 |
| bg_states | 1 to 1 count | 1 | 1 | 1 | 0 |
| bg_states_mismatch | 1 to 1 count | - | 1 | - | 0 |
| startup_preset_closed | at most 0 count | 0 | 0 | 0 | 0 |
| startup_preset_settled | at least 1 count | 1 | 1 | 1 | 0 |
| supply_vout_peak | at most 1.32 V | - | 1.209 | - | 0.111 |
| supply_vref_peak | at most 0.65 V | - | 0.6285 | - | 0.0215 |
| supply_recovery | at most 200 us | - | 91.53 | - | 108 |
| supply_well_forward | at most 0 V | - | 0.2869 | - | -0.287 |
| device_gate | at most 3.3 V | - | 3.206 | 3.243 | 0.0567 |
| device_pass_gate | at most 3.3 V | - | 2.572 | 2.594 | 0.706 |
| device_vls_gate | at most 3.3 V | - | 3.004 | 3.054 | 0.246 |
| device_vce | at most 1.6 V | - | 0.7667 | 0.6206 | 0.833 |
| device_reverse_vbe | at most 1.0 V | - | 0.002622 | 0.001372 | 0.997 |

The sign-off finds every row of the specification met, apart from the noise
stretch and one vout_mismatch sample without a figure, and judges the phase
margin on the loop bench's figures (above, and the pending item
loop_break). The bandgap has one stable state at each of the 27 points of
every corner and in 10 mismatch samples (bg_states), starts within 100 us
in every one of 60 mismatch samples at slow_cold with VREF at most 0.65 V,
and no gate sees more than 3.3 V through the ramps and dips at VIN 3.6 V
(device_gate). Every supply run goes through its whole schedule. The
planted faults startup_cut, startup_cut_states, divider_tap and partial_key
are caught; nb_sink is not counted as caught, because its sweeps at -40 C
give no figure. The datasheet gives these figures in full.

Of the 1,080 vout_mismatch runs, 1,079 lie from 1.1798 to 1.2231 V, within
the 3% limits, with 12.4 mV of margin. 29 of the 1,094 vout runs still need
dynamic gmin stepping (design notes 1.35). The operating point of one
sample (slow_cold, 10 mA, -40 C, VIN 3.6 V, sample 22) fails in Newton,
gmin and source stepping, while a transient of that sample from all nodes
at 0 settles at VOUT 1.1962 V. The tap stands 0.27 to 0.29 V above the
test-mux wells in the dip to 0.3 V (design notes 3.9), and the well bias on
the higher rail is not built yet. The noise row is a stretch goal, printed
and gating nothing. The bandgap dominates the noise, and the VREF low-pass
that would meet it is not built.

The drawn core signs off on its own in `signoff run signoff/bg_core.toml`
(SIGNOFF PASS in the same clean clone): the kit's DRC deck finds nothing,
LVS matches, the own rule script (LU.b and the wide-line spacing rules)
counts 0 violations, and VREF of the bandgap with the extracted core lies
from 0.5969 to 0.6022 V over the three corners. The core measures 248.45 by
277.99 um (69,067 um²) with 3,565 fF of extracted wiring capacitance, and
the planted R1 short is caught.

At the operating point at typical the bandgap gives VREF = 0.6001 V (vout
bench, VIN 3.3 V), and the core leg current is 2.854 uA, printed as ibg by
the vout, loop, psr, step and noise benches, so a zero-current state is
seen.

## 3. Set-up

On a fresh machine with the tools of section 4, two commands do all the
set-up. The first runs the main job, the regulator's benches at the typical
corner on the drawn core, and prints their rows. It exits non-zero while a
row at typical is missed or gives no value. The second installs the packages that
the project uses and runs the tests as CI does.

```
apt-get install -y make tcl8.6 && make bench
.ci/run
```

`make test` draws bg_core (`make layout`), runs `signoff run` on every
configuration in `signoff/`, whole (bg_core.toml for the drawn core alone,
klareg.toml for every row), and then the project's own Tcl tests
(`tclsh tests/all.tcl`). `make crossings` runs the shortest bench of each
block at the crossings of the specification's ranges, outside the sign-off.
`make split` prints the sigma of VOUT contributed by each device group
(design notes, section 4.10), also outside the sign-off.
`make plots` draws the datasheet's curves from the data of the last
`signoff run signoff/klareg.toml` (gnuplot), into `doc/plots` or the folder
given as `PLOTS`.

## 4. Tools

The project needs the tools below. They are on this machine and are not
installed by `.ci/run`, apart from make, Tcl and gnuplot.

| Tool | Use |
|------|-----|
| `signoff` | sign-off of the project (`signoff help`) |
| ngspice 45 | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, OSDI libraries, Magic tech and cells, KLayout rule deck |
| Magic 8.3 | `layout/bg_core.tcl`, the drawn bg_core |
| Python with KLayout's module (`$PYTHON_EXE`) | `layout/rules.py` and `layout/picture.py` |
| Icarus Verilog 13 (`iverilog -g2012`, `vvp`) | decoder and model benches, the decoder's image for d_cosim |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | `flow/run.tcl`, the decoder on ihp-sg13g2 standard cells |
| tclsh 8.6 | bench measurements, the model fit, the results tables and tests |
| gnuplot (Debian's gnuplot-nox) | `make plots`, the datasheet's curves |
| GNU make | `make bench`, `make layout`, `make test`, `make plots`, `make crossings`, `make split` |

`signoff` is the project's sign-off. The last line of `signoff run` states
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, so the design is not
signed off.

## 5. Run time

One vout run whose operating point converges by Newton from the hints takes
about 2 s in ngspice, and one that needs dynamic gmin stepping 7 to 15 s.
In the run of the table below 29 of the 1,094 vout runs needed gmin
stepping (design notes 1.35). The table gives the wall time of each bench
in the `.ci/run` of commit d5397b9 in a clean clone on eight cores, from the
first file written to the last one closed, with the benches sharing the
cores.

| Bench | Runs | Wall time |
|-------|------|-----------|
| testmode | 6 | 16.4 min |
| bgstart (60 mismatch runs and 2 runs with a 1 ms ramp) | 68 | 10.6 min |
| loop (6 of them with the tap path open) | 12 | 6.7 min |
| iq | 1 | 6.2 min |
| supply (also the device voltages) | 5 | 5.8 min |
| vout | 1,094 | 5.6 min |
| model (three block runs and 27 whole-circuit points a corner) | 3 | 3.6 min |
| dropout | 2 | 1.6 min |
| startup | 3 | 1.5 min |
| flow | 1 | 1.0 min |
| bgloop, bgstates, step, psr, noise, decoder | 53 | 0.8 min or less each |

The spec check of klareg.toml took 22 minutes (1,306 s), its faults 4
minutes, and the whole of `.ci/run` 27 minutes 5 seconds of wall time and
165 minutes of CPU time (user plus system, summed over every process),
which `.ci/run` prints at its end. Estimated from the run folders, vout
used 44 CPU minutes, testmode 34, supply 28 and bgstart 25. A run on two
cores must stay within CI's 120 minutes, so the CPU time is held under
3 hours (design notes 4.17). The run before, with the supply rows at two
corners, used 196 minutes.

A run whose operating point fails stops within seconds to minutes, by
count, because the transient fallback of ngspice is switched off in every
bench, and no run is cut off by a time-out.

## 6. Documents

The table below lists the project's documents.

| File | Content |
|------|---------|
| `doc/design_review.rst` | findings of the plan review and of the reviews of the first cut, and the runs that cover them |
| `doc/datasheet.rst` | datasheet: characteristics by corner, curves, test port and tester procedure |
| `doc/plots/*.png` | the datasheet's curves, drawn by `make plots` from the benches' data |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `signoff/pending` | every open row and item |
| `layout/bg_core.png` | picture of the drawn core, made by `make layout/bg_core.png` |
