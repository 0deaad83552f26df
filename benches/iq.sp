klareg iq bench: quiescent current from a start at all nodes 0
* ------------------------------------------------------------------------------
* iq.sp    no load, test mode off, 6 ms transient
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 0.1

xdut vin 0 vout vout atest tck tdi ten trst_n klareg

* bond wire and off-chip capacitor
lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u

rtester atest 0 100meg
ctester atest 0 20p
rtck  tck 0 1k
rtdi  tdi 0 1k
rten  ten 0 1k
rtrst trst_n 0 1k

* Current tolerance of 10 pA in place of 1 pA. Without it the transient
* stopped with 'timestep too small' in an npn13G2 unit of the drawn core at
* 76.7 us; with it signoff sim ran to 6 ms at all three corners. The npn
* units carry 4 nA or more once the core runs, and the figure is tens of uA.
.option abstol=1e-11

.control
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vout) i(vsupply)

* The overshoot of the start bleeds only through the divider, so the run is
* long and measure.tcl averages its last millisecond. The 200 ns step limit
* keeps the npn13G2 array from stalling near zero current.
tran 1u 6m 0 200n uic
let ivin = -i(vsupply)
let vout = v(vout)
wrdata iq.data ivin vout
.endc
.end
