klareg loop bench: regulator loop gain broken at the feedback node
* ------------------------------------------------------------------------------
* loop.sp    klareg_open, DC-closed AC break from FBO to FBI
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

* With tap_path = 1 the shifter input of the tap path is held at VDDC, as
* the decoder holds it after a valid tap frame, and the tester on ATEST
* loads FB through the 300 kOhm of the tap path.
.param tap_path=0

* one level down, so the regulator's nodes are named as in the other benches
.subckt loop_top VIN VSS VOUT VDDC ATEST FBO FBI PATH2
xcore VIN VSS VOUT VDDC ATEST FBO FBI VSS VSS PATH2 VSS CLR_N klareg_open
.ends loop_top
xdut vin 0 vout vout atest fbo fbi path2 loop_top
epath2 path2 0 vout 0 {tap_path}

.param hint_vin={vdd}
.param hint_load={iload}
.include klareg_hints.inc
* The rppd string nodes of the test path and the divider too: without them
* the operating point at slow_cold reported a singular matrix in the park
* string and failed. The vout bench leaves them out: with them 5 of 30
* mismatch samples at slow_cold, -40 C, VIN 1.6 V and 0.1 mA failed, and
* three of the four of those rerun without them converged.
.include string_hints.inc
.if (tap_path > 0.5)
.nodeset v(xdut.xcore.sel2)={hint_vls} v(xdut.xcore.selb2)=0 v(xdut.xcore.xshift2.inb)=0
+        v(xdut.xcore.xshift2.nset)=1.19 v(xdut.xcore.xshift2.set)=1.19
+        v(xdut.xcore.xmux.nnor3)=0 v(xdut.xcore.xmux.npd)=0 v(atest)=0.600
.endif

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

* tester on ATEST
rtester atest 0 100meg
ctester atest 0 20p

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vout) v(fbo) v(fbi) v(path2) v(xdut.xcore.sel2) v(xdut.xcore.vls)

* operating point
op
let vout = v(vout)
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
echo "vout_op = $&vout"
echo "ibg = $&ibg"

* A tap shifter that does not follow its input leaves no data, so the run
* fails rather than measure the wrong loop.
let tap_open = v(xdut.xcore.sel2) gt 0.5 * v(xdut.xcore.vls)
let tap_asked = v(path2) gt 0.5 * v(vout)
echo "tap_open = $&tap_open"
if tap_open eq tap_asked
  ac dec 50 1 1g
  let loopgain = -v(fbo) / v(fbi)
  wrdata loop.data loopgain
end
.endc
.end
