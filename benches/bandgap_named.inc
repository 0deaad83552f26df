* ------------------------------------------------------------------------------
* bandgap_named.inc    the bandgap named as in the regulator
* ------------------------------------------------------------------------------
* Two levels down, xdut.xcore.xbandgap, so the bandgap benches share the
* regulator's operating-point hints.
.subckt bandgap_named_core VIN VSS VREF IEA IBT IPARK
xbandgap VIN VSS VREF IEA IBT IPARK NHOLD bandgap
.ends bandgap_named_core

.subckt bandgap_named VIN VSS VREF IEA IBT IPARK
xcore VIN VSS VREF IEA IBT IPARK bandgap_named_core
.ends bandgap_named
