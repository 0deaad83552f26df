klareg bgdip bench: bandgap restart after supply dips
* ------------------------------------------------------------------------------
* bgdip.sp    slow ramp, then dips to 0.6, 0.3 and 0.9 V
* ------------------------------------------------------------------------------
.include ../netlist/bandgap.spice
.param vdd=3.3

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
* 1 ms ramp, then dips to 0.6 V (200 us), 0.3 V (50 us) and 0.9 V (200 us),
* each followed by 200 us at vdd, all edges 1 us
vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd} 1.2m {vdd} 1.201m 0.6 1.401m 0.6 1.402m {vdd}
+                              1.602m {vdd} 1.603m 0.3 1.653m 0.3 1.654m {vdd}
+                              1.854m {vdd} 1.855m 0.9 2.055m 0.9 2.056m {vdd} 2.256m {vdd})
rsupply supply vin 0.1

xdut vin 0 vref iea ibt ipark bandgap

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
save v(vin) v(vref) @n.xdut.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids] @n.xdut.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]

* working point, with the core leg current printed to catch a wrong state
op
let vref_op = v(vref)
let ibg = 4 * @n.xdut.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vref_op = $&vref_op"
echo "ibg = $&ibg"
wrdata bgdip_op.data vref_op

* From all nodes at 0. The 20 ns step limit is needed because with larger
* steps the npn13G2 array stops with 'timestep too small' near zero current.
tran 1u 2.256m 0 20n uic
let vin = v(vin)
let vref = v(vref)
let istart = @n.xdut.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids]
wrdata bgdip.data vin vref istart
.endc
.end
