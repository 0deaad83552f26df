klareg step bench: on-chip VOUT for a load step
* ------------------------------------------------------------------------------
* step.sp    1 to 10 mA at 5 us, 100 ns edges, 20 us
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param ilow=1m
.param ihigh=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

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

* load at the on-chip node, sensed by vsense
vsense vout load 0
iload  load 0 dc {ilow} pulse({ilow} {ihigh} 5u 100n 100n 10u 40u)

* tester on ATEST, test port idle
rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rtrst trst_n 0 1k
rten  ten 0 1k

.control
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense)

* operating point
op
let vout_op = v(vout)
let ibg = 4 * @n.xdut.xcore.xbandgap.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vout_op = $&vout_op"
echo "ibg = $&ibg"

tran 5n 20u
let vout = v(vout)
let iload = i(vsense)
wrdata step.data vout iload
.endc
.end
