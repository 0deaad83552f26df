klareg bgramp bench: bandgap start-up on a slow supply ramp
* ------------------------------------------------------------------------------
* bgramp.sp    VIN 0 to vdd in 1 ms, bandgap alone, 1.2 ms
* ------------------------------------------------------------------------------
* On a slow ramp the start-up releases while VIN is still rising, so a
* release that leaves the core short of its working point shows here and not
* in the 10 us ramp of bgstart.
.include ../netlist/bandgap.spice
.param vdd=3.3

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd})
rsupply supply vin 0.1

* two levels down, so the bandgap is named as in the regulator and shares
* its operating-point hints
.subckt bgramp_core VIN VSS VREF IEA IBT IPARK
xbandgap VIN VSS VREF IEA IBT IPARK bandgap
.ends bgramp_core
.subckt bgramp_top VIN VSS VREF IEA IBT IPARK
xcore VIN VSS VREF IEA IBT IPARK bgramp_core
.ends bgramp_top
xdut vin 0 vref iea ibt ipark bgramp_top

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

.control
* operating point, from the hints, without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vref) @n.xdut.xcore.xbandgap.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids]

op
let vref_op = v(vref)
wrdata bgramp_op.data vref_op

* From all nodes at 0. With a 100 ns step limit the run at slow_cold,
* VIN 1.6 V gave the same figures as with bgstart's 20 ns in a third of the
* time (design notes 1.21).
tran 0.5u 1.2m 0 100n uic
let vin = v(vin)
let vref = v(vref)
let istart = @n.xdut.xcore.xbandgap.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids]
wrdata bgramp.data vin vref istart
.endc
.end
