* ------------------------------------------------------------------------------
* tm_domain.spice    test-domain rail regulator and core-supply clear
* ------------------------------------------------------------------------------
.subckt tm_domain VIN VDDC VSS VREF IEA VLS CLR CLR_N

* ------------------------------------------------------------------------------
* Bias from IEA
* ------------------------------------------------------------------------------
* Every current of the block is a copy of IEA (1.5 uA in a 4u/10u unit), so
* it is zero until the bandgap runs and VLS starts at 0 V with VREF.

* amplifier tail, 0.75 uA
xmn_bo     nbo     IEA     VSS     VSS     sg13_hv_nmos w=2u    l=10u   as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_bo     nbo     nbo     VIN     VIN     sg13_hv_pmos w=2u    l=4u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tail   ntail   nbo     VIN     VIN     sg13_hv_pmos w=2u    l=4u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* VLS regulator
* ------------------------------------------------------------------------------
* VLS is four times VREF (2.4 V) above VIN 2.5 V, and within a few tens of
* millivolts of VIN below it, where the loop saturates with the pass fully on.

* PMOS pair, the VREF side returns to VSS
xmp_pref   VSS     VREF    ntail   VIN     sg13_hv_pmos w=4u    l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmp_pfb    nsink   FBL     ntail   VIN     sg13_hv_pmos w=4u    l=2u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* 0.3 uA taken off the feedback side, so the pair sits near balance while
* the diode below carries only the small pass-gate current
xmn_off    nsink   IEA     VSS     VSS     sg13_hv_nmos w=0.8u  l=10u   as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u

* current mirror into the pass gate, gain two
xmn_sdio   nsink   nsink   VSS     VSS     sg13_hv_nmos w=1u    l=2u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_sout1  ngate   nsink   VSS     VSS     sg13_hv_nmos w=1u    l=2u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_sout2  ngate   nsink   VSS     VSS     sg13_hv_nmos w=1u    l=2u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* The diode holds the pass gate within about 1 V of VIN, so no gate of the
* rail sees more than that at VIN 3.6 V.
xmp_gdio   ngate   ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* pass, ten times the diode, up to 18 uA
xmp_ls1    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls2    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls3    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls4    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls5    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls6    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls7    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls8    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls9    VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_ls10   VLS     ngate   VIN     VIN     sg13_hv_pmos w=2u    l=1u    as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* divider of four, eight units of 300 kOhm, 1 uA
xr_div1    VLS     ndiv1   VSS             rppd         w=0.5u  l=576u  b=0
xr_div2    ndiv1   ndiv2   VSS             rppd         w=0.5u  l=576u  b=0
xr_div3    ndiv2   ndiv3   VSS             rppd         w=0.5u  l=576u  b=0
xr_div4    ndiv3   ndiv4   VSS             rppd         w=0.5u  l=576u  b=0
xr_div5    ndiv4   ndiv5   VSS             rppd         w=0.5u  l=576u  b=0
xr_div6    ndiv5   FBL     VSS             rppd         w=0.5u  l=576u  b=0
xr_div7    FBL     ndiv7   VSS             rppd         w=0.5u  l=576u  b=0
xr_div8    ndiv7   VSS     VSS             rppd         w=0.5u  l=576u  b=0

* The divider's own capacitance would add a pole near the loop's unity-gain
* frequency, so a small capacitor across the upper part turns it into a lead.
xc_ff      VLS     FBL                     cap_cmim     w=5u    l=5u

* 10 pF on VLS, the dominant pole of the loop and the charge for switching
xc_vls     VLS     VSS                     cap_cmim     w=81.6u l=81.6u

* ------------------------------------------------------------------------------
* VDDC detector
* ------------------------------------------------------------------------------
* pull-up reference on VLS, 0.19 uA
xmn_dbias  ndbias  IEA     VSS     VSS     sg13_hv_nmos w=0.5u  l=10u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_dbias  ndbias  ndbias  VLS     VLS     sg13_hv_pmos w=1u    l=4u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* pull-up, and twice as much again while CLR is asserted
xmp_pu     ndet    ndbias  VLS     VLS     sg13_hv_pmos w=1u    l=4u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_hys1   nhys    ndbias  VLS     VLS     sg13_hv_pmos w=1u    l=4u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_hys2   nhys    ndbias  VLS     VLS     sg13_hv_pmos w=1u    l=4u    as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_hsw    ndet    nbuf    nhys    VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Release where the sink carries 0.57 uA, 0.9 V at ss and -40 C. The source
* resistor sets most of the 0.15 V of hysteresis.
xmn_det    ndet    VDDC    ndeg    VSS     sg13_hv_nmos w=4u    l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_deg1    ndeg    ndeg1   VSS             rppd         w=0.5u  l=192u  b=0
xr_deg2    ndeg1   ndeg2   VSS             rppd         w=0.5u  l=192u  b=0
xr_deg3    ndeg2   VSS     VSS             rppd         w=0.5u  l=192u  b=0

* ndet rises with VLS on a ramp from zero, so CLR is asserted from the start
xc_det     VLS     ndet                    cap_cmim     w=4u    l=4u

* ------------------------------------------------------------------------------
* CLR buffer
* ------------------------------------------------------------------------------
xmp_inv1   nbuf    ndet    VLS     VLS     sg13_hv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_inv1   nbuf    ndet    VSS     VSS     sg13_hv_nmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* CLR high while VDDC is low
xmp_inv2   CLR     nbuf    VLS     VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_inv2   CLR     nbuf    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* core-side clear for the decoder reset
xmp_clrn   CLR_N   CLR     VDDC    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_clrn   CLR_N   CLR     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* wire loads. Every inner node takes at least 10 fF, more than its wiring
* alone, because with 1 to 2 fF the whole-circuit transients stopped at the
* detector's trip. A drawn test domain must carry that capacitance.
xw_nbo     nbo     VSS                     cparasitic   c=10f
xw_ntail   ntail   VSS                     cparasitic   c=10f
xw_nsink   nsink   VSS                     cparasitic   c=10f
xw_ngate   ngate   VSS                     cparasitic   c=5f
xw_fbl     FBL     VSS                     cparasitic   c=5f
xw_vls     VLS     VSS                     cparasitic   c=20f
xw_ndbias  ndbias  VSS                     cparasitic   c=10f
xw_ndet    ndet    VSS                     cparasitic   c=10f
xw_nhys    nhys    VSS                     cparasitic   c=10f
xw_ndeg    ndeg    VSS                     cparasitic   c=10f
xw_nbuf    nbuf    VSS                     cparasitic   c=10f
xw_clr     CLR     VSS                     cparasitic   c=10f
xw_clr_n   CLR_N   VSS                     cparasitic   c=5f
.ends tm_domain
