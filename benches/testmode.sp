klareg testmode bench: ATEST reads through the test port, decoder in Icarus
* ------------------------------------------------------------------------------
* testmode.sp    park, VREF, tap and bias frames from the operating point
* ------------------------------------------------------------------------------
.include ../netlist/klareg.spice
.param iload=10m

* supply
vsupply supply 0 dc {vdd}
rsupply supply vin 0.1

* ------------------------------------------------------------------------------
* Regulator with the decoder
* ------------------------------------------------------------------------------
.subckt testmode_top VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N
xcore VIN VSS VOUT VDDC ATEST FB FB PATH0 PATH1 PATH2 PATH3 CLR_N klareg_open

* port and clear into the decoder
abridge_in [TCK TDI TEN TRST_N CLR_N] [tck_d tdi_d ten_d trst_n_d clr_n_d] decoder_in
adecoder   [tck_d tdi_d ten_d trst_n_d clr_n_d] [path3_d path2_d path1_d path0_d] tm_decoder
abridge_out [path3_d path2_d path1_d path0_d] [level3 level2 level1 level0] decoder_out

* The decoder runs from VDDC, so each output swings to VDDC through the
* output resistance of a small logic driver.
bdrive0 drive0 VSS v = v(VDDC, VSS) * v(level0)
bdrive1 drive1 VSS v = v(VDDC, VSS) * v(level1)
bdrive2 drive2 VSS v = v(VDDC, VSS) * v(level2)
bdrive3 drive3 VSS v = v(VDDC, VSS) * v(level3)
rdrive0 drive0 PATH0 2k
rdrive1 drive1 PATH1 2k
rdrive2 drive2 PATH2 2k
rdrive3 drive3 PATH3 2k
.ends testmode_top

xdut vin 0 vout vout atest tck tdi ten trst_n testmode_top

* One threshold at half of VDDC, so a slow edge is counted once
.model decoder_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p

* The decoder's Icarus image is compiled by make (build/testmode), which
* removes it when the compile fails. signoff fails a run whose image is
* missing before ngspice starts, because the co-simulation can hang on it.
.model tm_decoder  d_cosim simulation="ivlng" sim_args=["$ROOT/build/testmode/tm_decoder.vvp"] delay=100p
.model decoder_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

.param hint_vin={vdd}
.param hint_load={iload}
.include klareg_hints.inc

* ------------------------------------------------------------------------------
* Load and tester
* ------------------------------------------------------------------------------
* bond wire and off-chip capacitor
lbond vout bond 2n
rbond bond esr 0.1
resr  esr cap 10m
cout  cap 0 1u

* A plain current sink would pull VOUT far below VSS while the solver
* searches. This load carries iload above about 0.2 V, like the core.
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 40m))

* tester pattern at the core level. The chip's pad buffers drive the port on
* VDDC through about 500 Ohm. Nothing analog hangs on the pins and the
* decoder's input load belongs to the logic, so the pins carry no capacitor,
* which would double the time steps at the clock edges.
.include test_pattern.inc
rtck  tck_drive    tck    500
rtdi  tdi_drive    tdi    500
rten  ten_drive    ten    500
rtrst trst_n_drive trst_n 500

* tester pin: 20 pF throughout, the 100 MOhm meter for the voltage reads,
* and the 0.5 V force, whose current is the bias read
ctester atest 0 20p
rtester atest meter 100meg
smeter  meter 0 meter_on 0 tester_relay
bmeter  meter_on 0 v = 1 - v(force_on)
vforce  force 0 dc 0.5
sforce  atest force force_on 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.2 ron=10 roff=1e15

.control
.include temperature_hints.inc
* operating point without the transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(vout) v(atest) v(ten) i(vforce) v(xdut.xcore.vref) v(xdut.xcore.tap) v(xdut.xcore.vls)
save v(xdut.xcore.sel0) v(xdut.xcore.sel1) v(xdut.xcore.sel2) v(xdut.xcore.sel3)
save @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xmux.xmn_tg3.nsg13_hv_nmos[ide] @n.xdut.xcore.xmux.xmp_tg3.nsg13_hv_pmos[ide]
save @n.xdut.xcore.xmux.xmn_ibt.nsg13_hv_nmos[ide] @n.xdut.xcore.xmux.xmn_clamp1.nsg13_hv_nmos[ide]
save @n.xdut.xcore.xmux.xmn_clamp1.nsg13_hv_nmos[ige]

* The co-simulation runs once a session, so the transient's own operating
* point serves as the working point.
tran 10n $&stop 0 500n
let vout = v(vout)
let ibg = 2 * @n.xdut.xcore.xea.xmn_in.nsg13_hv_nmos[ids]
let vout_op = vout[0]
let ibg_op = ibg[0]
echo "vout_op = $&vout_op"
echo "ibg = $&ibg_op"

* IBT current as the mux devices on it take it, so the leg's own current
* without a probe inside the drawn core
let ibt = @n.xdut.xcore.xmux.xmn_tg3.nsg13_hv_nmos[ide] + @n.xdut.xcore.xmux.xmp_tg3.nsg13_hv_pmos[ide]
let ibt = ibt + @n.xdut.xcore.xmux.xmn_ibt.nsg13_hv_nmos[ide]
let ibt = ibt + @n.xdut.xcore.xmux.xmn_clamp1.nsg13_hv_nmos[ide] + @n.xdut.xcore.xmux.xmn_clamp1.nsg13_hv_nmos[ige]
let atest = v(atest)
let iforce = i(vforce)
let vref = v(xdut.xcore.vref)
let tap = v(xdut.xcore.tap)
let vls = v(xdut.xcore.vls)
let ten = v(ten)
let sel0 = v(xdut.xcore.sel0)
let sel1 = v(xdut.xcore.sel1)
let sel2 = v(xdut.xcore.sel2)
let sel3 = v(xdut.xcore.sel3)
wrdata testmode_run.data stop
wrdata testmode.data vout atest iforce vref tap ibt vls ten sel0 sel1 sel2 sel3
.endc
.end
