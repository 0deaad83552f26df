klareg loop bench: regulator loop gain broken at the feedback node
* ------------------------------------------------------------------------------
* loop.sp    klareg_open, DC-closed AC break from FBO to FBI
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

xdut vin 0 vout vout atest tck tdi ten trst_n fbo fbi klareg_open

* Hints for the operating point only, on every node that sets a branch
* current or a loop state. Newton then converges in a few tens of iterations,
* where gmin stepping from zero takes over a thousand. The start-up benches
* show that the circuit reaches this state from all nodes at 0.
* regulator path
.nodeset v(vout)=1.19 v(xdut.vref)=0.593 v(xdut.ipark)=0.593 v(xdut.tap)=0.593 v(xdut.ibt)=0.005
+        v(xdut.pgate)={vdd-0.6-40*iload} v(xdut.vg)={0.5+45*iload} v(xdut.xea.nref)={vdd-0.77}
+        v(xdut.xea.tail)=1.25 v(xdut.xdriver.nsrc)={0.001+10*iload}
* test domain
.nodeset v(xdut.vls)={min(vdd-0.01,2.45)} v(xdut.clr)=0 v(xdut.clr_n)=1.19
+        v(xdut.xdomain.fbl)={min(vdd-0.01,2.45)/4} v(xdut.xdomain.nbo)={vdd-0.97}
+        v(xdut.xdomain.ntail)={0.95+0.27*vdd} v(xdut.xdomain.ngate)={vdd-0.7} v(xdut.xdomain.nsink)=0.6
+        v(xdut.xdomain.ndbias)={min(vdd-0.01,2.45)-0.85} v(xdut.xdomain.ndet)=0.047
+        v(xdut.xdomain.ndeg)=0.047 v(xdut.xdomain.nhys)={min(vdd-0.01,2.45)}
+        v(xdut.xdomain.nbuf)={min(vdd-0.01,2.45)} v(xdut.sel0)=0 v(xdut.sel1)=0 v(xdut.sel2)=0
+        v(xdut.sel3)=0 v(xdut.selb0)={min(vdd-0.01,2.45)} v(xdut.selb1)={min(vdd-0.01,2.45)}
+        v(xdut.selb2)={min(vdd-0.01,2.45)} v(xdut.selb3)={min(vdd-0.01,2.45)}
+        v(xdut.xshift0.inb)=1.19 v(xdut.xshift1.inb)=1.19 v(xdut.xshift2.inb)=1.19
+        v(xdut.xshift3.inb)=1.19 v(xdut.xshift0.nset)=1.19 v(xdut.xshift1.nset)=1.19
+        v(xdut.xshift2.nset)=1.19 v(xdut.xshift3.nset)=1.19 v(xdut.xshift0.set)=0
+        v(xdut.xshift1.set)=0 v(xdut.xshift2.set)=0 v(xdut.xshift3.set)=0
+        v(xdut.xmux.nnor1)={min(vdd-0.01,2.45)} v(xdut.xmux.nnor2)={min(vdd-0.01,2.45)}
+        v(xdut.xmux.nnor3)={min(vdd-0.01,2.45)} v(xdut.xmux.npd)={min(vdd-0.01,2.45)}
+        v(xdut.xmux.ntap)=0.593
* bandgap
.nodeset v(xdut.xbandgap.pg)={vdd-1.03} v(xdut.xbandgap.pg_gate)={vdd-1.03}
+        v(xdut.xbandgap.xopen.nt)=0.206 v(xdut.xbandgap.xopen.xamp.nmir)={vdd-0.95}
+        v(xdut.xbandgap.xopen.xamp.tail)=0.23 v(xdut.xbandgap.xopen.xcore.amp_s)={vdd-0.05}
+        v(xdut.xbandgap.xopen.xstart.kick1)={0.923*vdd+0.052}
+        v(xdut.xbandgap.xopen.xstart.kick2)={0.835*vdd+0.113}
+        v(xdut.xbandgap.xopen.xstart.kick3)={0.7305*vdd+0.184}
+        v(xdut.xbandgap.xopen.xstart.kick4)={0.596*vdd+0.271}
+        v(xdut.xbandgap.xopen.xstart.nq)={vdd-0.7} v(xdut.xbandgap.xopen.xstart.ns)=0.04
+        v(xdut.xbandgap.xopen.xstart.sense1)={vdd-0.035}
+        v(xdut.xbandgap.xopen.xstart.sense2)={vdd-0.078}
+        v(xdut.xbandgap.xopen.xstart.sense3)={vdd-0.135}

* The inductor closes the loop at DC and the capacitor injects the test
* signal into FBI above about a millihertz.
lbreak fbo fbi 1g
cbreak fbi drive 1
vdrive drive 0 dc 0 ac 1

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
set wr_singlescale
set wr_vecnames
save v(vout) v(fbo) v(fbi)

* operating point
op
let vout = v(vout)
let ibg = 4 * @n.xdut.xbandgap.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vout_op = $&vout"
echo "ibg = $&ibg"

ac dec 50 1 1g
let loopgain = -v(fbo) / v(fbi)
wrdata loop.data loopgain
.endc
.end
