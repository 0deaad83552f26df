klareg bg_vref bench: bandgap operating point with the drawn core
* ------------------------------------------------------------------------------
* bg_vref.sp    VREF and core leg current at the operating point
* ------------------------------------------------------------------------------
.include ../netlist/bandgap.spice
.param vdd=3.3

* ------------------------------------------------------------------------------
* Supply, bandgap and loads
* ------------------------------------------------------------------------------
vsupply vin 0 dc {vdd}

.include bandgap_named.inc
xdut vin 0 vref iea ibt ipark bandgap_named

.param hint_vin={vdd}
.nodeset v(vref)=0.600
.include bandgap_hints.inc

.include bandgap_loads.inc
xload vin 0 vref iea ibt ipark bandgap_loads

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
save v(vref) i(vsupply)
op
let vref = v(vref)
let isupply = -i(vsupply)
echo "vref = $&vref"
echo "isupply = $&isupply"
.endc
.end
