klareg dropout bench: VOUT against a falling supply at full load
* ------------------------------------------------------------------------------
* dropout.sp    supply swept down from 2.6 V at iload
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

xdut vin 0 vout vout atest tck tdi ten trst_n klareg

* The sweep starts at vstart, where the operating point is hinted.
.param vstart=2.6
.param hint_vin={vstart}
.param hint_load={iload}
.include klareg_hints.inc
* The rppd string nodes too, as in the loop bench
.include string_hints.inc

* bond wire and off-chip capacitor
lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u

* A plain current sink would drag VOUT below VSS once the pass device runs
* out of headroom. This load carries iload above about 0.2 V.
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))

* tester on ATEST, test port idle
rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rten  ten 0 1k
rtrst trst_n 0 1k

.control
* The sweep keeps the hints of 27 C: with those of -40 C its third point
* failed at slow_cold.
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

* Down to 1.3 V: VOUT is 1% low near 1.4 V, and below about 1.23 V, with
* the pass device in triode and VOUT about 0.3 V under VIN, the sweep at
* -40 C stopped in gmin stepping. A dropout under 0.11 V would not cross
* within the sweep, and the measurement then fails.
dc vsupply 2.6 1.3 -10m
let vin = v(vin)
let vout = v(vout)
wrdata dropout.data vin vout
.endc
.end
