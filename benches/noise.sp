klareg noise bench: output noise density and its integral
* ------------------------------------------------------------------------------
* noise.sp    .noise at VOUT, 10 Hz to 100 kHz
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* KLU gives wrong .noise results in this ngspice.
.options sparse

* supply, the noise input source
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.1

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

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
* operating point
op
let vout = v(vout)
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
echo "vout_op = $&vout"
echo "ibg = $&ibg"

noise v(vout) vsupply dec 20 10 100k
setplot noise2
let total = onoise_total * 1e6
echo "vout_noise = $&total"
.endc
.end
