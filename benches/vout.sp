klareg vout bench: output voltage at the operating point
* ------------------------------------------------------------------------------
* vout.sp    VOUT and the bandgap branch current at DC
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=0.1m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

* regulator, VDDC tied to VOUT as on the chip
xdut vin 0 vout vout atest tck tdi ten trst_n klareg

* Hint for the operating point only. The start-up benches show that the
* circuit reaches this state from all nodes at 0.
.nodeset v(vout)=1.2 v(xdut.xcore.vref)=0.6 v(xdut.xcore.pgate)={vdd-0.9} v(xdut.xcore.vls)={min(vdd, 2.9)}
+        v(xdut.xcore.xbandgap.pg)={vdd-1.05} v(xdut.xcore.xbandgap.pg_gate)={vdd-1.05} v(xdut.xcore.clr)=0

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
op
let vout = v(vout)
let vref = v(xdut.xcore.vref)
* core leg current, four mirror units
let ibg = 4 * @n.xdut.xcore.xbandgap.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vout = $&vout"
echo "vref = $&vref"
echo "ibg = $&ibg"
.endc
.end
