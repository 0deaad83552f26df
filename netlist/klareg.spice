* ------------------------------------------------------------------------------
* klareg.spice    klareg top cell and its open-loop variant
* ------------------------------------------------------------------------------
.include bandgap.spice
.include ldo_ea.spice
.include ldo_driver.spice
.include ldo_pass.spice
.include tm_domain.spice
.include tm_shift.spice
.include tm_mux.spice

* ------------------------------------------------------------------------------
* Regulator with the feedback node split
* ------------------------------------------------------------------------------
* FBO is the divider tap that ldo_pass drives, FBI the error-amplifier input.
* klareg joins them. The loop bench breaks the loop between them. PATH0 to
* PATH3 are the level-shifter inputs, driven by the decoder, which is reset by
* CLR_N.
.subckt klareg_open VIN VSS VOUT VDDC ATEST FBO FBI PATH0 PATH1 PATH2 PATH3 CLR_N

* reference
xbandgap VIN VSS VREF IEA IBT IPARK NHOLD bandgap

* regulator path
xea      VIN VSS VREF FBI VG IEA ldo_ea
xdriver  VIN VSS VG PGATE NHOLD VOUT ldo_driver
xpass    VIN VSS PGATE VOUT FBO TAP ldo_pass

* test domain
xdomain  VIN VDDC VSS VREF IEA VLS CLR CLR_N tm_domain

* level shifters, held closed by CLR while VDDC rises
xshift0  VLS VDDC VSS CLR PATH0 SEL0 SELB0 tm_shift
xshift1  VLS VDDC VSS CLR PATH1 SEL1 SELB1 tm_shift
xshift2  VLS VDDC VSS CLR PATH2 SEL2 SELB2 tm_shift
xshift3  VLS VDDC VSS CLR PATH3 SEL3 SELB3 tm_shift
xmux     VIN VLS VSS SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+        VREF TAP IBT IPARK ATEST tm_mux

* top-level wire loads
xwire_vref VREF VSS cparasitic c=60f
xwire_fb   FBO  VSS cparasitic c=20f
xwire_vg   VG   VSS cparasitic c=20f
.ends klareg_open

* ------------------------------------------------------------------------------
* Top cell
* ------------------------------------------------------------------------------
.subckt klareg VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N
* The decoder is logic and is not part of this netlist. Its outputs are tied
* low, as in normal mode after reset, and the test port is left open.
xcore VIN VSS VOUT VDDC ATEST FB FB VSS VSS VSS VSS CLR_N klareg_open
.ends klareg
