klareg supply bench: VOUT and VREF through supply ramps and dips
* ------------------------------------------------------------------------------
* supply.sp    ramps and dips of VIN from all nodes at 0
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.include bandgap_loads.inc
.param iload=1m
.param sequence=1

* ------------------------------------------------------------------------------
* Events
* ------------------------------------------------------------------------------
* Both sequences start with a 10 us ramp from 0 and hold each level for
* 300 us. Sequence 1 dips to 0.6 V for 1 ms and to 0.3 V for 50 us. Sequence 2
* dips to 0.9 V for 200 us, then switches off for 100 us and ramps back in 1 ms.
.param first_level = {sequence == 1 ? 0.6  : 0.9}
.param first_time  = {sequence == 1 ? 1m   : 200u}
.param second_level = {sequence == 1 ? 0.3 : 0}
.param second_time  = {sequence == 1 ? 50u : 100u}
.param second_ramp  = {sequence == 1 ? 1u  : 1m}
.param t3  = {300u + 1u}
.param t4  = {t3 + first_time}
.param t5  = {t4 + 1u}
.param t6  = {t5 + 300u}
.param t7  = {t6 + 1u}
.param t8  = {t7 + second_time}
.param t9  = {t8 + second_ramp}
.param t10 = {t9 + 300u}

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} 300u {vdd} {t3} {first_level} {t4} {first_level}
+                              {t5} {vdd} {t6} {vdd} {t7} {second_level} {t8} {second_level}
+                              {t9} {vdd} {t10} {vdd})
rsupply supply vin 0.1

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------
xdut vin 0 vout vout atest tck tdi ten trst_n klareg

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

* ------------------------------------------------------------------------------
* Bandgap copy without the test domain
* ------------------------------------------------------------------------------
xcopy      vin 0 vref_copy iea_copy ibt_copy ipark_copy bandgap
xcopy_load vin 0 vref_copy iea_copy ibt_copy ipark_copy bandgap_loads

* run length and load for the control section
vstop stop 0 dc {t10}
vload load 0 dc {iload}

.control
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.xcore.vref) v(vref_copy) v(load) v(stop)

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
let copy = v(vref_copy)
wrdata supply.data vin vout vref copy
.endc
.end
