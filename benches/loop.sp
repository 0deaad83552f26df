klareg loop bench: regulator loop gain broken at the feedback node
* ------------------------------------------------------------------------------
* loop.sp    klareg_open, DC-closed AC break from FBO to FBI
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

* one level down, so the regulator's nodes are named as in the other benches
.subckt loop_top VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N FBO FBI
xcore VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N FBO FBI klareg_open
.ends loop_top
xdut vin 0 vout vout atest tck tdi ten trst_n fbo fbi loop_top

.param hint_vin={vdd}
.param hint_load={iload}
.include klareg_hints.inc
* The rppd string nodes of the test path and the divider too: without them
* the operating point at slow_cold reported a singular matrix in the park
* string and failed. The vout bench leaves them out: with them 5 of 30
* mismatch samples at slow_cold, -40 C, VIN 1.6 V and 0.1 mA failed, and
* three of the four of those rerun without them converged.
.include string_hints.inc

* The inductor closes the loop at DC and the capacitor injects the test
* signal into FBI above about a millihertz.
lbreak fbo fbi 1g
cbreak fbi drive 1
vdrive drive 0 dc 0 ac 1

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
set wr_singlescale
set wr_vecnames
save v(vout) v(fbo) v(fbi)

* operating point
op
let vout = v(vout)
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
echo "vout_op = $&vout"
echo "ibg = $&ibg"

ac dec 50 1 1g
let loopgain = -v(fbo) / v(fbi)
wrdata loop.data loopgain
.endc
.end
