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

.param hint_vin={vdd}
.param hint_load={iload}
.include klareg_hints.inc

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

* A 10 TOhm shunt from every node to VSS, 0.1 pS, a tenth of the gmin that
* ngspice puts across each junction. It carries at most 0.36 pA a node,
* against 4 nA in the smallest npn unit. Without it some mismatch samples
* at -40 C ended with a singular matrix reported in an rppd string; with it
* every sample at typical and fast_hot, -40 C converged (design notes 4.11).
.option rshunt=1e13

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
op
let vout = v(vout)
let vref = v(xdut.xcore.vref)
* core leg current, twice the two-unit IEA leg, because the drawn core's
* devices are renumbered
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
echo "vout = $&vout"
echo "vref = $&vref"
echo "ibg = $&ibg"
.endc
.end
