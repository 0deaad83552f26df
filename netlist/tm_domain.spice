* ------------------------------------------------------------------------------
* tm_domain.spice    test-domain rail clamp and core-supply clear
* ------------------------------------------------------------------------------
.subckt tm_domain VIN VDDC VSS VLS CLR CLR_N

* ------------------------------------------------------------------------------
* VLS clamp
* ------------------------------------------------------------------------------
* 2 MOhm feed in 20 units of 100 kOhm. VLS carries only switching charge and
* leakage, so it follows VIN until the diode stack conducts.
xr_feed1   VIN     nfeed1  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed2   nfeed1  nfeed2  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed3   nfeed2  nfeed3  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed4   nfeed3  nfeed4  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed5   nfeed4  nfeed5  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed6   nfeed5  nfeed6  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed7   nfeed6  nfeed7  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed8   nfeed7  nfeed8  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed9   nfeed8  nfeed9  VSS             rppd         w=0.5u  l=196u  b=0
xr_feed10  nfeed9  nfeed10 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed11  nfeed10 nfeed11 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed12  nfeed11 nfeed12 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed13  nfeed12 nfeed13 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed14  nfeed13 nfeed14 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed15  nfeed14 nfeed15 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed16  nfeed15 nfeed16 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed17  nfeed16 nfeed17 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed18  nfeed17 nfeed18 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed19  nfeed18 nfeed19 VSS             rppd         w=0.5u  l=196u  b=0
xr_feed20  nfeed19 VLS     VSS             rppd         w=0.5u  l=196u  b=0

* three NMOS diodes, about 3.0 V at 0.3 uA
xmn_cl1    VLS     VLS     ncl1    VSS     sg13_hv_nmos w=0.5u  l=4u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_cl2    ncl1    ncl1    ncl2    VSS     sg13_hv_nmos w=0.5u  l=4u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_cl3    ncl2    ncl2    VSS     VSS     sg13_hv_nmos w=0.5u  l=4u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* 2 pF reservoir for shifter and mux edges
xc_vls     VLS     VSS                     cap_cmim     w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* VDDC detector
* ------------------------------------------------------------------------------
* Every pull-up on VLS is long or gated by VDDC, because the 2 MOhm feed
* cannot supply crossbar current on the slow VDDC edge. Long devices are
* strings of 20 um units, because the hv model gives false node voltages
* on fast edges at 30 um and above.

* VDDC-low sense for the reassert, about 20 nA while VDDC is up
xmp_det1   ndet1   VDDC    VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det2   ndet2   VDDC    ndet1   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det3   ndet3   VDDC    ndet2   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det4   ndet4   VDDC    ndet3   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det5   ndet5   VDDC    ndet4   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det6   ndet6   VDDC    ndet5   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det7   ndet7   VDDC    ndet6   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det8   ndet8   VDDC    ndet7   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det9   ndet9   VDDC    ndet8   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det10  ndet10  VDDC    ndet9   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det11  ndet11  VDDC    ndet10  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det12  ndet12  VDDC    ndet11  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det13  ndet13  VDDC    ndet12  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det14  ndet14  VDDC    ndet13  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det15  ndet15  VDDC    ndet14  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det16  ndet16  VDDC    ndet15  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det17  ndet17  VDDC    ndet16  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det18  ndet18  VDDC    ndet17  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det19  ndet19  VDDC    ndet18  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det20  ndet20  VDDC    ndet19  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det21  ndet21  VDDC    ndet20  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det22  ndet22  VDDC    ndet21  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det23  ndet23  VDDC    ndet22  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det24  ndet24  VDDC    ndet23  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_det25  ndet    VDDC    ndet24  VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_det    ndet    VDDC    VSS     VSS     sg13_hv_nmos w=0.5u  l=10u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* The chain is too slow to follow a VIN ramp from zero, so this capacitor
* lifts ndet with VLS and CLR is asserted from the start.
xc_det     VLS     ndet                    cap_cmim     w=11.5u l=11.5u

* ------------------------------------------------------------------------------
* Clear latch
* ------------------------------------------------------------------------------
* CLR pull-up gated by VDDC, trip where xmn_trip overcomes it
xmp_up1    nup1    VDDC    VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_up2    nup2    VDDC    nup1    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_up3    nup3    VDDC    nup2    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_up4    nup4    VDDC    nup3    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_up5    nup     VDDC    nup4    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_hold   CLR     nrel    nup     VLS     sg13_hv_pmos w=0.5u  l=0.5u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_trip   CLR     VDDC    VSS     VSS     sg13_hv_nmos w=0.5u  l=6u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* CLR rides up with VLS before the pull-up conducts
xc_clr     VLS     CLR                     cap_cmim     w=11.5u l=11.5u

* release = NOR(ndet, CLR), long pull-up because ndet moves slowly
xmp_rel1   nrel1   ndet    VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_rel2   nrel    CLR     nrel1   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_rel1   nrel    ndet    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_rel2   nrel    CLR     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* core-side clear for the decoder reset
xmp_clrn   CLR_N   CLR     VDDC    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_clrn   CLR_N   CLR     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* wire loads
xw_ndet1   ndet1   VSS                     cparasitic   c=1f
xw_ndet2   ndet2   VSS                     cparasitic   c=1f
xw_ndet3   ndet3   VSS                     cparasitic   c=1f
xw_ndet4   ndet4   VSS                     cparasitic   c=1f
xw_ndet5   ndet5   VSS                     cparasitic   c=1f
xw_ndet6   ndet6   VSS                     cparasitic   c=1f
xw_ndet7   ndet7   VSS                     cparasitic   c=1f
xw_ndet8   ndet8   VSS                     cparasitic   c=1f
xw_ndet9   ndet9   VSS                     cparasitic   c=1f
xw_ndet10  ndet10  VSS                     cparasitic   c=1f
xw_ndet11  ndet11  VSS                     cparasitic   c=1f
xw_ndet12  ndet12  VSS                     cparasitic   c=1f
xw_ndet13  ndet13  VSS                     cparasitic   c=1f
xw_ndet14  ndet14  VSS                     cparasitic   c=1f
xw_ndet15  ndet15  VSS                     cparasitic   c=1f
xw_ndet16  ndet16  VSS                     cparasitic   c=1f
xw_ndet17  ndet17  VSS                     cparasitic   c=1f
xw_ndet18  ndet18  VSS                     cparasitic   c=1f
xw_ndet19  ndet19  VSS                     cparasitic   c=1f
xw_ndet20  ndet20  VSS                     cparasitic   c=1f
xw_ndet21  ndet21  VSS                     cparasitic   c=1f
xw_ndet22  ndet22  VSS                     cparasitic   c=1f
xw_ndet23  ndet23  VSS                     cparasitic   c=1f
xw_ndet24  ndet24  VSS                     cparasitic   c=1f
xw_ndet    ndet    VSS                     cparasitic   c=2f
xw_nup1    nup1    VSS                     cparasitic   c=1f
xw_nup2    nup2    VSS                     cparasitic   c=1f
xw_nup3    nup3    VSS                     cparasitic   c=1f
xw_nup4    nup4    VSS                     cparasitic   c=1f
xw_nrel    nrel    VSS                     cparasitic   c=2f
xw_nup     nup     VSS                     cparasitic   c=2f
xw_ncl1    ncl1    VSS                     cparasitic   c=1f
xw_ncl2    ncl2    VSS                     cparasitic   c=1f
xw_nrel1   nrel1   VSS                     cparasitic   c=2f
xw_clr     CLR     VSS                     cparasitic   c=10f
xw_clrn    CLR_N   VSS                     cparasitic   c=5f
.ends tm_domain
