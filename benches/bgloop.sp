klareg bgloop bench: loop gain of the bandgap amplifier loop
* ------------------------------------------------------------------------------
* bgloop.sp    loop broken at PG, AC 1 Hz to 1 GHz
* ------------------------------------------------------------------------------
.include ../netlist/bandgap.spice
.param vdd=3.3

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

xdut vin 0 vref iea ibt ipark pgo pgi nhold bandgap_open

* DC-closed break between the amplifier output and the mirror gates
lbreak   pgo  pgi  1g
cbreak   drive pgi 1
vdrive   drive 0   dc 0 ac 1

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
.include bandgap_loads.inc
xload vin 0 vref iea ibt ipark bandgap_loads

.control
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
let vref_op = v(vref)
* core leg current, twice the two-unit IEA leg, because the drawn core's
* devices are renumbered
let ibg = 2 * @n.xload.xea_in.nsg13_hv_nmos[ids]
echo "vref_op = $&vref_op"
echo "ibg = $&ibg"

ac dec 20 1 1g
let loopgain = -v(pgo) / v(pgi)
wrdata bgloop.data loopgain
.endc
.end
