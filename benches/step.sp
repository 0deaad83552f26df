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

.param hint_vin={vdd}
.param hint_load={ilow}
.include klareg_hints.inc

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
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vout) i(vsense)

* operating point
op
let vout_op = v(vout)
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
echo "vout_op = $&vout_op"
echo "ibg = $&ibg"

tran 5n 20u 0 50n
let vout = v(vout)
let iload = i(vsense)
wrdata step.data vout iload
.endc
.end
