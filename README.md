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
     tm_domain: VLS = 4 VREF from VIN, biased from IEA, and CLR while VDDC is low
```

Only bg_core is drawn. Its layout is typed out by `layout/bg_core.tcl` in
Magic: an array of 24 by 30 npn13G2 units from the kit's cell library (80 Q1
on a common centroid among 640 Q2) inside a ring of dummy units, a row of
interleaved rppd segments with end dummies, and a row of mirror units with
dummies at both ends. Every bench simulates the extracted core.

![bg_core layout](layout/bg_core.png)

The test-mode decoder is not built yet. Until it is, every shifter input is
tied to VSS in the top cell, so no test path can open.

## 2. Results by corner

Every figure below comes from one run of `.ci/run` in a clean clone of
commit 1ab5a9a, whose `signoff run signoff/klareg.toml` simulated bg_core
from its drawn layout and every other block from its schematic with
estimated wire loads. The verdict was SIGNOFF OPEN: every row that failed
stands in `signoff/pending`. Every start-up transient begins from all nodes
at 0 V (design notes 4.12); the runs before commit aa4fc97 began from the
operating-point hints.

The first table gives the rows whose every run gave a figure: the worst
figure at each corner, and the least margin to the limit over the corners.
It was made by `tclsh doc/results.tcl` from the run's `spec/values.csv`. A
dash marks a corner where the row does not run.

| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| vout_typical | 1.164 to 1.236 V | 1.204 | - | - | 0.0319 |
| vout_corners | 1.164 to 1.236 V | 1.204 | 1.207 | 1.19 | 0.0256 |
| dropout | at most 0.3 V | - | 0.2028 | - | 0.0972 |
| phase_margin | at least 50 deg | 74.05 | 71.99 | 78.15 | 22 |
| psr | at least 40 dB | 47.9 | 46.39 | 49.5 | 6.39 |
| undershoot | at most 0.04 V | 0.006495 | 0.005894 | 0.007126 | 0.0329 |
| startup | at most 200 us | 125 | 131.1 | 119.7 | 68.9 |
| iq | at most 60 uA | 47.22 | - | - | 12.8 |
| noise (stretch) | at most 60 uV | 204.5 | 193.3 | 210.5 | -150 |
| bg_phase_margin | at least 50 deg | 64.48 | 66 | 62.04 | 12 |
| bg_startup | at most 100 us | 78.43 | 90.87 | 74.89 | 9.13 |
| bg_startup_off | at most 0.1 uA | 1.092e-06 | 1.655e-10 | 0.0001968 | 0.0998 |
| loop_gain_margin | at least 10 dB | 11.57 | 11.97 | 11.15 | 1.15 |
| bg_started | at least 1 count | 1 | 1 | 1 | 0 |
| bg_startup_mismatch | at most 100 us | - | 109.8 | - | -9.79 |
| bg_startup_off_mismatch | at most 0.1 uA | - | 1.007e-10 | - | 0.1 |
| bg_slow_ramp | at least 1 count | 1 | 1 | 1 | 0 |
| bg_slow_ramp_peak | at most 0.65 V | 0.6008 | 0.6209 | 0.5979 | 0.0291 |
| bg_slow_ramp_off | at most 0.1 uA | 1.092e-06 | 1.655e-10 | 0.0001968 | 0.0998 |
| startup_preset_closed | at most 0 count | 0 | 0 | 0 | 0 |
| startup_preset_settled | at least 1 count | 1 | 1 | 1 | 0 |

The second table gives the rows where some runs gave no figure. All of
them are own rows of the project except vout_mismatch.

| Row | Limit | Figures where measured | Runs without a figure |
|-----|-------|------------------------|-----------------------|
| vout_mismatch | 1.164 to 1.236 V | 1.1793 to 1.2234 V in 1,068 runs; 6 runs in the high state, all at VIN 3.6 V (3.556 to 3.600 V) | 6 of 1,080, operating point, all at VIN 3.6 V |
| supply_vout_peak | at most 1.32 V | 1.197 to 1.210 V in the 5 runs that finished, all at VIN 1.6 V | 7 of 12: 6 transients stopped, 1 operating point failed |
| supply_vref_peak | at most 0.65 V | 0.621 to 0.6501 V in the same 5 runs (0.6501 V at fast_hot, VIN 1.6 V); 0.660 and 0.676 V before the stop at fast_hot and slow_cold, VIN 3.6 V | as above |
| supply_recovery | at most 200 us | 109.9 us at fast_hot and 121.3 us at slow_cold, VIN 1.6 V | 4 of 6 |
| supply_well_forward | at most 0 V | 0.266 to 0.279 V in the same 5 runs, from the tap in the dip to 0.3 V | as for supply_vout_peak |
| device_gate, device_vce, device_reverse_vbe | 3.3, 1.6 and 1.0 V | none judged; up to the stop 3.60 V on the first kick device, 1.03 V and 0.004 V | both runs, transient stopped at 1.301 ms |

Where the operating point converges to the working state, the untrimmed
accuracy holds with 12 mV of margin or more over every mismatch sample,
corner, supply, load and temperature. The runs without a figure fail on the
solver or settle in a wrong DC state: a few mismatch samples at VIN 3.6 V
end with a singular matrix or in the bandgap's high state (design notes 4.8,
4.11 and 1.19), and the whole-circuit transients stop with "timestep too
small" in the npn13G2 units, mostly on the return of the supply from the
1 ms dip at VIN 3.6 V, with the schematic core as well as the drawn one
(design notes 4.6 and 4.13). The start-up overshoot of VREF is over its
limit at fast_hot (0.1 mV at VIN 1.6 V) and at VIN 3.6 V before those runs
stop (design notes 1.18). Before the core starts on a ramp to 3.6 V, the
first kick device of the start-up sees the whole VIN across its gate, and
the bandgap amplifier's pair and the VREF mirror legs up to 3.45 V between
gate and drain (design notes 1.20 and 1.22). The tap stands 0.27 to 0.28 V
above the test-mux wells in the dip to 0.3 V (design notes 3.9). Three of
the 30 mismatch samples of the bandgap start-up settle after more than
100 us (design notes 1.17). The noise row is a stretch goal,
printed and gating nothing. The bandgap dominates the noise, and the VREF
low-pass that would meet it is not built.

The drawn core signs off on its own in `signoff run signoff/bg_core.toml`
(SIGNOFF PASS in the same clean clone): the kit's DRC deck finds nothing,
LVS matches, the own rule script (LU.b and the wide-line spacing rules)
counts 0 violations, and VREF of the bandgap with the extracted core lies
from 0.5974 to 0.6025 V over the three corners. The core measures 248.45 by
277.99 um (69,067 um²) with 3,565 fF of extracted wiring capacitance, and
the planted R1 short is caught.

At the operating point at typical the bandgap gives VREF = 0.6003 V (bgloop
bench), and the core leg current is 2.855 uA, printed as ibg by the vout,
loop, psr, step and noise benches, so a zero-current state is seen.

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

## 4. Tools

The project needs the tools below. They are on this machine and are not
installed by `.ci/run`, apart from make and Tcl.

| Tool | Use |
|------|-----|
| `signoff` | sign-off of the project (`signoff help`) |
| ngspice 45 | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, OSDI libraries, Magic tech and cells, KLayout rule deck |
| Magic 8.3 | `layout/bg_core.tcl`, the drawn bg_core |
| Python with KLayout's module (`$PYTHON_EXE`) | `layout/rules.py` and `layout/picture.py` |
| tclsh 8.6 | bench measurements, the results table and tests |
| GNU make | `make bench`, `make layout`, `make test`, `make crossings`, `make split` |

`signoff` is the project's sign-off. The last line of `signoff run` states
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list, so the design is not
signed off.

## 5. Run time

One vout run whose operating point converges by Newton from the hints takes
about 1.5 s in ngspice (plain ngspice on the run folder of
`signoff sim signoff/klareg.toml vout --corner typical --at vdd=1.6
--at temp=-40 --at iload=0.1m --samples 2`, with bg_core extracted and its
dummy units left out). At the slow corner every run needs dynamic gmin
stepping and takes 15 to 60 s, against the plan's 2 s a run. The table
below gives the wall time of each bench in the `.ci/run` of commit 1ab5a9a
in a clean clone on eight cores, from the first deck written to the last
log closed, with the benches sharing the cores.

| Bench | Runs | Wall time |
|-------|------|-----------|
| vout | 1,094 | 13.9 min |
| supply | 12 | 9.6 min |
| bgstart (with 30 mismatch runs) | 36 | 8.1 min |
| iq | 1 | 6.6 min |
| devices | 2 | 3.9 min |
| bgramp, the slow-ramp runs now made by bgstart with a 1 ms ramp | 6 | 3.0 min |
| step | 3 | 2.6 min |
| startup | 3 | 2.1 min |
| dropout, loop, noise, psr, bgloop | 20 | 1.5 min or less each |
| planted fault startup_cut (bgstart at every corner) | 6 | 1.4 min |

The spec check of klareg.toml took 34 minutes (2,051 s), and the whole of
`.ci/run` 37 minutes 13 seconds, within the 45 minutes aimed at. Seven
supply runs and both devices runs stop early with "timestep too small", so
those benches will take longer once they run through.

A run whose operating point fails stops within seconds to minutes, by
count, because the transient fallback of ngspice is switched off in every
bench, and no run is cut off by a time-out.

## 6. Documents

The table below lists the project's documents.

| File | Content |
|------|---------|
| `doc/design_review.rst` | findings of the plan review and of the reviews of the first cut, and the runs that cover them |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `signoff/pending` | every open row, cell and planned fault |
| `layout/bg_core.png` | picture of the drawn core, made by `make layout/bg_core.png` |
