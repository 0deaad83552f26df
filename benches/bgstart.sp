klareg bgstart bench: bandgap start-up from all nodes at 0
* ------------------------------------------------------------------------------
* bgstart.sp    VIN 0 to vdd in ramp (10 us), bandgap alone, ramp + 140 us
* ------------------------------------------------------------------------------
* The slow-ramp rows set ramp to 1 ms: the start-up then releases while VIN
* still rises, so a release that leaves the core short of its working point
* shows there and not on the 10 us ramp.
.include ../netlist/bandgap.spice
.param vdd=3.3
.param ramp=10u

* Run length for the control section. The step limit is 100 ns on both
* ramps, with the npn current tolerance of the whole-circuit benches; with
* 20 ns and the default tolerance every figure agreed within 0.05 us and
* 0.7 mV over the 30 mismatch samples at slow_cold (design notes 4.15).
.csparam stop={ramp + 140u}
.csparam tmax=100n

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vin 0.1

.include bandgap_named.inc
xdut vin 0 vref iea ibt ipark bandgap_named

.param hint_vin={vdd}
.nodeset v(vref)=0.600
.include bandgap_hints.inc
* ngspice starts a uic transient from the .nodeset values, so every hinted
* node gets an .ic of 0 V for the start from all nodes at 0
.ic v(vref)=0
.include bandgap_zero.inc

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
.include bandgap_loads.inc
xload vin 0 vref iea ibt ipark bandgap_loads

.include npn_tolerance.inc

.control
.include temperature_hints.inc
* operating point, from the hints, without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vref) @n.xdut.xcore.xbandgap.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids] @n.xload.xea_in.nsg13_hv_nmos[ids]

* working point, with the core leg current printed to catch a wrong state
op
let vref_op = v(vref)
* core leg current, twice the two-unit IEA leg, because the drawn core's
* devices are renumbered
let ibg = 2 * @n.xload.xea_in.nsg13_hv_nmos[ids]
echo "vref_op = $&vref_op"
echo "ibg = $&ibg"
wrdata bgstart_op.data vref_op stop

* from all nodes at 0
tran 0.1u $&stop 0 $&tmax uic
let vin = v(vin)
let vref = v(vref)
let istart = @n.xdut.xcore.xbandgap.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids]
wrdata bgstart.data vin vref istart
.endc
.end
