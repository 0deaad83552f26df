* ------------------------------------------------------------------------------
* klareg_hints.inc    operating-point hints of the whole regulator
* ------------------------------------------------------------------------------
* Hints for the operating point only, on every node that sets a branch
* current or a loop state, so that Newton converges in a few tens of
* iterations. The including bench sets hint_vin and hint_load to the supply
* and load of its operating point, and names the regulator xdut.xcore. CLR_N
* is a port of the regulator, so its hint is on the parent's node xdut.clr_n.
* The start-up benches show that the circuit reaches this state from all
* nodes at 0.
*
* Newton fails from some 30 mV of error on the mirror and pass gates, so
* those hints and the core's base and diode nodes follow process and
* temperature through hint_process and hint_dt (bandgap_hints.inc).
.param hint_vls     = {min(hint_vin - 0.01, 2.45)}

* bandgap: the shared part, then the core's emitter, base and diode nodes,
* which the regulator's operating point at the slow corner needs and which
* stall the bandgap bench's at -40 C
.include bandgap_hints.inc
.nodeset v(xdut.xcore.xbandgap.xopen.nt)=0.203 v(xdut.xcore.xbandgap.xopen.xcore.e)=0.25
* With these three Newton fails at the fast corner and 85 C, and converges
* without them.
.if (hint_process < 0.5 || hint_temp < 60)
.nodeset v(xdut.xcore.xbandgap.xopen.na)={0.8068-0.001735*hint_dt-0.0056*hint_process}
+        v(xdut.xcore.xbandgap.xopen.nb)={0.8068-0.001735*hint_dt-0.0056*hint_process}
+        v(xdut.xcore.xbandgap.xopen.xcore.nq2)={0.7516-0.00193*hint_dt-0.0055*hint_process}
.endif
.nodeset v(xdut.xcore.xbandgap.xopen.iamp)={0.668-0.000768*hint_dt-0.0398*hint_process}
+        v(xdut.xcore.iea)={0.8568-0.000516*hint_dt-0.0384*hint_process}

* pass driver's hold and boost, off at the working point
.nodeset v(xdut.xcore.nhold)={0.509-0.0008*hint_dt-0.035*hint_process} v(xdut.xcore.xdriver.en)=0
+        v(xdut.xcore.xdriver.nbref)={hint_vin-0.669+0.0006*hint_dt+0.035*hint_process}

* regulator path
.nodeset v(vout)=1.20 v(xdut.xcore.vref)=0.600 v(xdut.xcore.ipark)=0.600 v(xdut.xcore.tap)=0.600
+        v(xdut.xcore.ibt)=0.005 v(xdut.xcore.pgate)={hint_vin-0.558+0.00128*hint_dt-41.7*hint_load-0.078*hint_dt*hint_load+0.43*hint_load*(hint_vin-1.6)+0.059*hint_process+0.93*hint_process*hint_load}
+        v(xdut.xcore.vg)={0.536-0.00109*hint_dt+43.5*hint_load-0.009*(hint_vin-1.6)+0.067*hint_dt*hint_load-1.09*hint_load*(hint_vin-1.6)-0.046*hint_process-2.04*hint_process*hint_load} v(xdut.xcore.xea.nref)={hint_vin-0.77}
+        v(xdut.xcore.xea.tail)=1.25 v(xdut.xcore.xdriver.nsrc)={0.001+10*hint_load}
* test domain
.nodeset v(xdut.xcore.vls)={hint_vls} v(xdut.xcore.clr)=0 v(xdut.clr_n)=1.19
+        v(xdut.xcore.xdomain.fbl)={hint_vls/4} v(xdut.xcore.xdomain.nbo)={hint_vin-0.97}
+        v(xdut.xcore.xdomain.ntail)={0.95+0.27*hint_vin} v(xdut.xcore.xdomain.ngate)={hint_vin-0.7} v(xdut.xcore.xdomain.nsink)=0.6
+        v(xdut.xcore.xdomain.ndbias)={hint_vls-0.85} v(xdut.xcore.xdomain.ndet)=0.047
+        v(xdut.xcore.xdomain.ndeg)=0.047 v(xdut.xcore.xdomain.nhys)={hint_vls}
+        v(xdut.xcore.xdomain.nbuf)={hint_vls} v(xdut.xcore.sel0)=0 v(xdut.xcore.sel1)=0
+        v(xdut.xcore.sel2)=0 v(xdut.xcore.sel3)=0 v(xdut.xcore.selb0)={hint_vls}
+        v(xdut.xcore.selb1)={hint_vls} v(xdut.xcore.selb2)={hint_vls}
+        v(xdut.xcore.selb3)={hint_vls} v(xdut.xcore.xshift0.inb)=1.19
+        v(xdut.xcore.xshift1.inb)=1.19 v(xdut.xcore.xshift2.inb)=1.19
+        v(xdut.xcore.xshift3.inb)=1.19 v(xdut.xcore.xshift0.nset)=1.19
+        v(xdut.xcore.xshift1.nset)=1.19 v(xdut.xcore.xshift2.nset)=1.19
+        v(xdut.xcore.xshift3.nset)=1.19 v(xdut.xcore.xshift0.set)=0 v(xdut.xcore.xshift1.set)=0
+        v(xdut.xcore.xshift2.set)=0 v(xdut.xcore.xshift3.set)=0
+        v(xdut.xcore.xmux.nnor1)={hint_vls} v(xdut.xcore.xmux.nnor2)={hint_vls}
+        v(xdut.xcore.xmux.nnor3)={hint_vls} v(xdut.xcore.xmux.npd)={hint_vls}
+        v(xdut.xcore.xmux.ntap)=0.600
