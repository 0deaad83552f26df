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

Every figure below comes from one run of `signoff run signoff/klareg.toml`
in a clean clone of commit 4e7bf77, with bg_core simulated from its drawn
layout and every other block from its schematic with estimated wire loads.
Later commits left the netlists as they were. They changed the supply and
devices benches to one sequence of dips, ran the bandgap start-up with
mismatch at VIN 1.6 V only, and added the rows loop_gain_margin and
bg_started, so the figures of those benches and rows come from that run in
their earlier form, or from the loop figures it printed.

The first table gives the rows whose every run gave a figure: the worst
figure at each corner, and the least margin to the limit over the corners.
It was made by `tclsh doc/results.tcl` from the run's `spec/values.csv`. A
dash marks a corner where the row does not run.

| Row | Limit | typical | slow_cold | fast_hot | Margin |
|---|---|---|---|---|---|
| vout_typical | 1.164 to 1.236 V | 1.204 | - | - | 0.032 |
| vout_corners | 1.164 to 1.236 V | 1.204 | 1.207 | 1.19 | 0.0256 |
| psr | at least 40 dB | 47.88 | 46.37 | 49.49 | 6.37 |
| undershoot | at most 0.04 V | 0.006496 | 0.005895 | 0.007126 | 0.0329 |
| noise (stretch) | at most 60 uV | 204.5 | 193.3 | 210.5 | -150 |
| bg_phase_margin | at least 50 deg | 64.48 | 66 | 62.04 | 12 |
| bg_startup | at most 100 us | 78.43 | 90.87 | 74.89 | 9.13 |
| bg_startup_off | at most 0.1 uA | 1.092e-06 | 1.655e-10 | 0.0001968 | 0.0998 |

The second table gives the rows of which some runs gave no figure, with the
range of the runs that did. `signoff/pending` gives the reason of each.

| Row | Limit | Figures where measured | Runs without a figure |
|-----|-------|------------------------|-----------------------|
| vout_mismatch | 1.164 to 1.236 V | 1.1793 to 1.2234 V in 1,049 runs, 2 runs in the high state (3.600 and 3.556 V) | 29 of 1,080, operating point |
| dropout | at most 300 mV | 185 mV at 85 C | -40 C, DC sweep |
| phase_margin | at least 50 deg | 74.0 to 78.3 deg at typical and fast_hot | slow_cold, operating point |
| loop_gain_margin (own) | at least 10 dB | 11.2 to 12.2 dB at typical and fast_hot | slow_cold, operating point |
| startup | at most 200 us | 118.5 us at fast_hot, 129.8 us at slow_cold | typical, transient stopped |
| startup_preset_closed (own) | 0 paths | 0 at slow_cold and fast_hot | typical, transient stopped |
| startup_preset_settled (own) | 1 | 1 at slow_cold and fast_hot | typical, transient stopped |
| iq | at most 60 uA | none | typical, transient stopped at 76.7 us |
| bg_startup_mismatch (own) | at most 100 us | 76.2 to 109.8 us, 3 of 30 over 100 us at VIN 1.6 V | 1 of 30 at VIN 3.6 V (no longer run), high state |
| supply_vout_peak (own) | at most 1.32 V | 1.202 to 1.230 V (earlier form), 1.197 to 1.208 V (present form, signoff sim at the three corners) | 19 of 24 (earlier form), 8 of 12 (present form), transient stopped or operating point |
| supply_vref_peak (own) | at most 0.65 V | 0.610 to 0.632 V (earlier form), 0.603 to 0.617 V (present form) | as above |
| supply_recovery (own) | at most 200 us | 108.8 to 120.1 us at VIN 1.6 V (present form) | 11 of 12 (earlier form), 3 of 6 at VIN 3.6 V (present form) |
| device_gate, device_vce, device_reverse_vbe (own) | 3.3, 1.6 and 1.0 V | none | every run of either form, transient stopped |

Where the operating point converges to the working state, the untrimmed
accuracy holds with 12 mV of margin or more over every mismatch sample,
corner, supply, load and temperature. The runs without a figure fail on the
solver: operating points at the slow corner need gmin stepping, some
mismatch samples end with a singular matrix, and the whole-circuit
transients stop with "timestep too small" in the npn13G2 units of the drawn
core (design notes 4.5, 4.6 and 4.8). The bandgap's high state is a DC solution
again in a few samples at slow_cold with VIN 3.6 V. The noise row is a
stretch goal, printed and gating nothing. The bandgap dominates the noise,
and the VREF low-pass that would meet it is not built.

The drawn core signs off on its own in `signoff run signoff/bg_core.toml`
(SIGNOFF PASS in the same clean clone): the kit's DRC deck finds nothing,
LVS matches, the own rule script (LU.b and the wide-line spacing rules)
counts 0 violations, and VREF of the bandgap with the extracted core lies
from 0.5974 to 0.6025 V over the three corners. The core measures 248.45 by
277.99 um (69,084 um²) with 3,565 fF of extracted wiring capacitance, and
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
| GNU make | `make bench`, `make layout`, `make test`, `make crossings` |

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
stepping and takes 15 to 30 s, so the 1,080 runs of vout_mismatch took
39 minutes of the sign-off run on eight cores, against the plan's 2 s a run.
The table below gives the wall time of each bench in the sign-off run of
commit 4e7bf77 in a clean clone on eight cores, from the first deck written
to the last log closed, with the benches sharing the cores.

| Bench | Runs | Wall time |
|-------|------|-----------|
| vout | 1,094 | 41 min |
| supply (two sequences and a bandgap copy, the earlier form) | 24 | 53 min |
| bgstart (with 60 mismatch runs) | 66 | 16 min |
| devices (two sequences, the earlier form) | 4 | 8 min |
| startup | 3 | 7 min |
| loop | 6 | 6 min |
| dropout, step, psr, bgloop, noise, iq | 18 | 2 min or less each |
| planted fault startup_cut (bgstart at every corner) | 6 | 4 min |

The whole of `.ci/run` took 117 minutes, of which the spec check of
klareg.toml took 112 minutes, against the 45 minutes aimed at and close to
the 120 minutes that CI allows. The supply bench now runs one sequence
without the bandgap copy, the devices bench two runs, and the bandgap
start-up with mismatch 30 runs at VIN 1.6 V, and the ramp and dip benches
run first beside the operating points. The CI time of that form was not
measured by a whole run. The supply and devices benches of that form took
14 minutes for their 15 runs on eight cores under `signoff sim` at the three
corners.

A run whose operating point fails stops within seconds, because the
transient fallback of ngspice is switched off in every bench, and no run is
cut off by a time-out.

## 6. Documents

The table below lists the project's documents.

| File | Content |
|------|---------|
| `doc/design_review.rst` | findings of the plan review and of the reviews of the first cut, and the runs that cover them |
| `doc/design_notes.rst` | design failures met, with cause and fix |
| `signoff/pending` | every open row, cell and planned fault |
| `layout/bg_core.png` | picture of the drawn core, made by `make layout/bg_core.png` |
