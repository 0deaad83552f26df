klareg startup bench: VOUT after a supply ramp from all nodes at 0
* ------------------------------------------------------------------------------
* startup.sp    VIN 0 to vdd in 10 us, 1 mA load, 300 us
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=1m
.param preset=0

* supply: the DC value serves the operating point, the ramp the transient
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 0.1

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

* Shifter preset. With preset = 1 every shifter starts open (R2 case).
.ic v(xdut.xcore.sel0)={preset*3.0} v(xdut.xcore.selb0)=0
.ic v(xdut.xcore.sel1)={preset*3.0} v(xdut.xcore.selb1)=0
.ic v(xdut.xcore.sel2)={preset*3.0} v(xdut.xcore.selb2)=0
.ic v(xdut.xcore.sel3)={preset*3.0} v(xdut.xcore.selb3)=0

.include npn_tolerance.inc

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xcore.sel0) v(xdut.xcore.sel1) v(xdut.xcore.sel2) v(xdut.xcore.sel3) v(xdut.xcore.vls)

* working point at the same corner and load
op
let vout_op = v(vout)
wrdata startup_op.data vout_op

* From all nodes at 0. Without the 100 ns step limit the npn13G2 array stops
* with 'timestep too small' near zero current.
tran 0.1u 300u 0 100n uic
let vin = v(vin)
let vout = v(vout)
wrdata startup.data vin vout

* every shifter preset open
alterparam preset=1
reset
tran 0.1u 300u 0 100n uic
let vin = v(vin)
let vout = v(vout)
let vls = v(xdut.xcore.vls)
let sel0 = v(xdut.xcore.sel0)
let sel1 = v(xdut.xcore.sel1)
let sel2 = v(xdut.xcore.sel2)
let sel3 = v(xdut.xcore.sel3)
wrdata startup_preset.data vin vout vls sel0 sel1 sel2 sel3
.endc
.end
