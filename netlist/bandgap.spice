* ------------------------------------------------------------------------------
* bandgap.spice    bandgap reference and its loop-break variant
* ------------------------------------------------------------------------------
.include bg_core.spice
.include bg_amp.spice
.include bg_startup.spice

* ------------------------------------------------------------------------------
* Bandgap with the mirror gate split
* ------------------------------------------------------------------------------
* PGO is the amplifier output, PGI the mirror and start-up sense gates.
* bandgap joins them, and the loop benches break the loop between them.
.subckt bandgap_open VIN VSS VREF IEA IBT IPARK PGO PGI NHOLD
xcore    VIN VSS PGI NA NB VREF IAMP IEA IBT IPARK NT bg_core
xamp     VIN VSS NA NB PGO IAMP VCLAMP bg_amp
xstart   VIN VSS PGO PGI VCLAMP NHOLD bg_startup

* Dominant pole of the loop. The cap also holds the mirror gates to VIN.
xcomp    PGO VIN cap_cmim w=127u l=127u

* NA is slowed so that it trails NB while the core current rises. The
* amplifier then pulls PG up, against the start-up, and cannot drive the core
* past its working point.
xlag     NA  VSS cap_cmim w=82u l=82u
.ends bandgap_open

* ------------------------------------------------------------------------------
* Bandgap
* ------------------------------------------------------------------------------
* A subcircuit cannot join two ports, so a short rppd link closes the loop.
.subckt bandgap VIN VSS VREF IEA IBT IPARK NHOLD
xopen    VIN VSS VREF IEA IBT IPARK PG PG_gate NHOLD bandgap_open
xlink    PG PG_gate VSS rppd w=2u l=0.5u b=0
.ends bandgap
