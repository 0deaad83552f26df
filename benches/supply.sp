klareg supply bench: VOUT, VREF and device voltages through supply ramps and dips
* ------------------------------------------------------------------------------
* supply.sp    ramps and dips of VIN from all nodes at 0
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
* every device terminal, for the device voltages
.include ../build/bench/device_nodes.inc
.param iload=1m

.include supply_events.inc

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------
xdut vin 0 vout vout atest tck tdi ten trst_n klareg

.param hint_vin={vdd}
.param hint_load={iload}
.include klareg_hints.inc
* ngspice starts a uic transient from the .nodeset values, so every hinted
* node gets an .ic of 0 V for the start from all nodes at 0
.include klareg_zero.inc

* bond wire and off-chip capacitor
lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u

* A load that needs no headroom would pull the unpowered output below VSS.
* This one carries iload above about 0.2 V, like the core it stands for.
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))

rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rten  ten 0 1k
rtrst trst_n 0 1k

* load for the control section
vload load 0 dc {iload}

.include npn_tolerance.inc

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xcore.vref) v(load) v(stop) v(xdut.xcore.xmux.ntap) v(xdut.xcore.ipark) v(xdut.xcore.ibt) v(atest)

* working point at the same corner and load
op
let vout_op = v(vout)
let iload_op = v(load)
let stop = v(stop)
wrdata supply_op.data vout_op iload_op stop

* From all nodes at 0. The 100 ns step limit keeps the npn13G2 array from
* stalling near zero current.
tran 0.5u $&stop 0 100n uic
let vin = v(vin)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
* the terminals of the test mux's transmission gates, against the PMOS
* wells on VIN
let well = v(vin)
let ntap = v(xdut.xcore.xmux.ntap)
let ipark = v(xdut.xcore.ipark)
let ibt = v(xdut.xcore.ibt)
let atest = v(atest)
wrdata supply.data vin vout vref well ntap ipark ibt atest
set filetype=binary
write devices.raw
.endc
.end
