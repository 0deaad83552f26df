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

* Hint for the operating point only. The start-up benches show that the
* circuit reaches this state from all nodes at 0.
.nodeset v(vout)=1.2 v(xdut.vref)=0.6 v(xdut.pgate)={vdd-0.9} v(xdut.vls)={min(vdd, 2.9)}
+        v(xdut.xbandgap.pg)={vdd-1.05} v(xdut.xbandgap.pg_gate)={vdd-1.05} v(xdut.clr)=0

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

* load at the on-chip node
iload vout 0 dc {iload}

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
