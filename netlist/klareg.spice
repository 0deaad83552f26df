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
* klareg joins them. The loop bench breaks the loop between them.
.subckt klareg_open VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N FBO FBI

* reference
xbandgap VIN VSS VREF IEA IBT IPARK bandgap

* regulator path
xea      VIN VSS VREF FBI VG IEA ldo_ea
xdriver  VIN VSS VG PGATE ldo_driver
xpass    VIN VSS PGATE VOUT FBO TAP ldo_pass

* test domain
xdomain  VIN VDDC VSS VREF IEA VLS CLR CLR_N tm_domain

* The test-mode decoder is not built yet. Every shifter input is tied to VSS,
* and CLR holds every shifter closed while VDDC rises, so no path can open.
xshift0  VLS VDDC VSS CLR VSS SEL0 SELB0 tm_shift
xshift1  VLS VDDC VSS CLR VSS SEL1 SELB1 tm_shift
xshift2  VLS VDDC VSS CLR VSS SEL2 SELB2 tm_shift
xshift3  VLS VDDC VSS CLR VSS SEL3 SELB3 tm_shift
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
xcore VIN VSS VOUT VDDC ATEST TCK TDI TEN TRST_N FB FB klareg_open
.ends klareg
