klareg bgstates bench: DC states of the bandgap loop broken at PG
* ------------------------------------------------------------------------------
* bgstates.sp    PG held and swept vdd to 0, net current into PG
* ------------------------------------------------------------------------------
.include ../netlist/bandgap.spice
.param vdd=3.3

* The step divides every supply of the rows, so the sweep ends on 0 V, and a
* pair of zeros more than 0.05 V apart always has a point between them.
.param pg_step=0.05

.csparam top={vdd}
.csparam step={pg_step}
.csparam down={-pg_step}

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
vsupply vin 0 dc {vdd}

* PGO and PGI on one held node, which breaks the amplifier loop and the
* start-up's own loop through its sense and injector
xdut vin 0 vref iea ibt ipark pg pg nhold bandgap_open
vpg  pg  0 dc 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
.include bandgap_loads.inc
xload vin 0 vref iea ibt ipark bandgap_loads

.control
* no transient fallback for a point that fails
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(pg) v(vref) i(vpg)

* point count, written before the sweep for the post script's check
setplot new
let points = floor(top / step + 1e-6) + 1
let span = top
setscale points
wrdata bgstates_run.data span

* Downward, from the core off. At PG 0 V and VIN 3.6 V the saturated core's
* first point needed source stepping.
dc vpg $&top 0 $&down
let pg = v(pg)
let ipg = i(vpg)
let vref = v(vref)
wrdata bgstates.data pg ipg vref
.endc
.end
