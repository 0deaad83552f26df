* ------------------------------------------------------------------------------
* bandgap_hints.inc    operating-point hints of the bandgap
* ------------------------------------------------------------------------------
* Included by klareg_hints.inc and by the bgstart bench, which names the
* bandgap xdut.xcore.xbandgap as the regulator does and sets hint_vin to the
* supply. The working state is a DC solution whether or not the start-up
* branch works, so these hints reach it even where the start-up is cut. A
* uic transient would start from them, so the start-up benches also include
* bandgap_zero.inc or klareg_zero.inc, typed out from the hints by
* zero_start.tcl, which set every hinted node to 0 V at the start.
*
* The corners set vcore to 1.08, 1.2 and 1.32 V with the ss, tt and ff
* models, so hint_process stands for the process. ngspice has no temperature
* in a parameter, so temperature_hints.inc sets hint_temp from the control
* section and resets the circuit.
.param hint_temp    = 27
.param hint_dt      = {hint_temp - 27}
.param hint_process = {(vcore - 1.2) / 0.12}

.nodeset v(xdut.xcore.xbandgap.pg)={hint_vin-1.018+0.000495*hint_dt+0.0394*hint_process}
+        v(xdut.xcore.xbandgap.pg_gate)={hint_vin-1.018+0.000495*hint_dt+0.0394*hint_process}
+        v(xdut.xcore.xbandgap.xopen.xcore.amp_s)={hint_vin-0.047}
+        v(xdut.xcore.xbandgap.xopen.xamp.nmir)={hint_vin-0.945+0.000563*hint_dt+0.0386*hint_process}
+        v(xdut.xcore.xbandgap.xopen.xamp.tail)={0.2265-0.00052*hint_dt+0.029*hint_process}
+        v(xdut.xcore.xbandgap.xopen.xamp.lda)={hint_vin-0.063} v(xdut.xcore.xbandgap.xopen.xamp.ldb)={hint_vin-0.063}

* start-up: QM holds ns near 10 mV once released and QS holds rr at one
* VBE, which Newton does not find from 0 V
.nodeset v(xdut.xcore.xbandgap.xopen.xstart.ns)=0.0115
+        v(xdut.xcore.xbandgap.xopen.xstart.rr)={0.626-0.0015*hint_dt}
+        v(xdut.xcore.xbandgap.xopen.xstart.vbias)={hint_vin-0.8}
+        v(xdut.xcore.xbandgap.xopen.vclamp)={0.8*(hint_vin-0.8)}
