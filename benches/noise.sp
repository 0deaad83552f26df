klareg noise bench: output noise density and its integral
* ------------------------------------------------------------------------------
* noise.sp    .noise at VOUT, 10 Hz to 100 kHz
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* KLU gives wrong .noise results in this ngspice.
.options sparse

* supply, the noise input source
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.1

xdut vin 0 vout vout atest tck tdi ten trst_n klareg

* Hints for the operating point only, on every node that sets a branch
* current or a loop state. Newton then converges in a few tens of iterations,
* where gmin stepping from zero takes over a thousand. The start-up benches
* show that the circuit reaches this state from all nodes at 0.
* regulator path
.nodeset v(vout)=1.19 v(xdut.xcore.vref)=0.593 v(xdut.xcore.ipark)=0.593 v(xdut.xcore.tap)=0.593
+        v(xdut.xcore.ibt)=0.005 v(xdut.xcore.pgate)={vdd-0.6-40*iload}
+        v(xdut.xcore.vg)={0.5+45*iload} v(xdut.xcore.xea.nref)={vdd-0.77}
+        v(xdut.xcore.xea.tail)=1.25 v(xdut.xcore.xdriver.nsrc)={0.001+10*iload}
* test domain
.nodeset v(xdut.xcore.vls)={min(vdd-0.01,2.45)} v(xdut.xcore.clr)=0 v(xdut.xcore.clr_n)=1.19
+        v(xdut.xcore.xdomain.fbl)={min(vdd-0.01,2.45)/4} v(xdut.xcore.xdomain.nbo)={vdd-0.97}
+        v(xdut.xcore.xdomain.ntail)={0.95+0.27*vdd} v(xdut.xcore.xdomain.ngate)={vdd-0.7} v(xdut.xcore.xdomain.nsink)=0.6
+        v(xdut.xcore.xdomain.ndbias)={min(vdd-0.01,2.45)-0.85} v(xdut.xcore.xdomain.ndet)=0.047
+        v(xdut.xcore.xdomain.ndeg)=0.047 v(xdut.xcore.xdomain.nhys)={min(vdd-0.01,2.45)}
+        v(xdut.xcore.xdomain.nbuf)={min(vdd-0.01,2.45)} v(xdut.xcore.sel0)=0 v(xdut.xcore.sel1)=0
+        v(xdut.xcore.sel2)=0 v(xdut.xcore.sel3)=0 v(xdut.xcore.selb0)={min(vdd-0.01,2.45)}
+        v(xdut.xcore.selb1)={min(vdd-0.01,2.45)} v(xdut.xcore.selb2)={min(vdd-0.01,2.45)}
+        v(xdut.xcore.selb3)={min(vdd-0.01,2.45)} v(xdut.xcore.xshift0.inb)=1.19
+        v(xdut.xcore.xshift1.inb)=1.19 v(xdut.xcore.xshift2.inb)=1.19
+        v(xdut.xcore.xshift3.inb)=1.19 v(xdut.xcore.xshift0.nset)=1.19
+        v(xdut.xcore.xshift1.nset)=1.19 v(xdut.xcore.xshift2.nset)=1.19
+        v(xdut.xcore.xshift3.nset)=1.19 v(xdut.xcore.xshift0.set)=0 v(xdut.xcore.xshift1.set)=0
+        v(xdut.xcore.xshift2.set)=0 v(xdut.xcore.xshift3.set)=0
+        v(xdut.xcore.xmux.nnor1)={min(vdd-0.01,2.45)} v(xdut.xcore.xmux.nnor2)={min(vdd-0.01,2.45)}
+        v(xdut.xcore.xmux.nnor3)={min(vdd-0.01,2.45)} v(xdut.xcore.xmux.npd)={min(vdd-0.01,2.45)}
+        v(xdut.xcore.xmux.ntap)=0.593
* bandgap
.nodeset v(xdut.xcore.xbandgap.pg)={vdd-1.03} v(xdut.xcore.xbandgap.pg_gate)={vdd-1.03}
+        v(xdut.xcore.xbandgap.xopen.nt)=0.206 v(xdut.xcore.xbandgap.xopen.xamp.nmir)={vdd-0.95}
+        v(xdut.xcore.xbandgap.xopen.xamp.tail)=0.23
+        v(xdut.xcore.xbandgap.xopen.xcore.amp_s)={vdd-0.05}
+        v(xdut.xcore.xbandgap.xopen.xstart.kick1)={0.923*vdd+0.052}
+        v(xdut.xcore.xbandgap.xopen.xstart.kick2)={0.835*vdd+0.113}
+        v(xdut.xcore.xbandgap.xopen.xstart.kick3)={0.7305*vdd+0.184}
+        v(xdut.xcore.xbandgap.xopen.xstart.kick4)={0.596*vdd+0.271}
+        v(xdut.xcore.xbandgap.xopen.xstart.nq)={vdd-0.7}
+        v(xdut.xcore.xbandgap.xopen.xstart.ns)=0.04
+        v(xdut.xcore.xbandgap.xopen.xstart.sense1)={vdd-0.035}
+        v(xdut.xcore.xbandgap.xopen.xstart.sense2)={vdd-0.078}
+        v(xdut.xcore.xbandgap.xopen.xstart.sense3)={vdd-0.135}

* bond wire and off-chip capacitor
lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u

* A plain current sink would pull VOUT far below VSS while the solver
* searches. This load carries iload above about 0.2 V, like the core.
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))

* tester on ATEST, test port idle
rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rten  ten 0 1k
rtrst trst_n 0 1k

.control
* operating point without the transient fallback
optran 1 1 1 0 0 0
* operating point
op
let vout = v(vout)
let ibg = 4 * @n.xdut.xcore.xbandgap.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vout_op = $&vout"
echo "ibg = $&ibg"

noise v(vout) vsupply dec 20 10 100k
setplot noise2
let total = onoise_total * 1e6
echo "vout_noise = $&total"
.endc
.end
