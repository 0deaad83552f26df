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
* The pull-up is a string of PMOS units with their gates at VSS, so every node
* of the string conducts and the operating point is well posed at any supply.
* About 60 nA at VLS 3.0 V and 10 nA at 1.6 V, 20 um units because the hv
* model gives false node voltages on fast edges at 30 um and above.
xmp_pu1    npu1    VSS     VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu2    npu2    VSS     npu1    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu3    npu3    VSS     npu2    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu4    npu4    VSS     npu3    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu5    npu5    VSS     npu4    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu6    npu6    VSS     npu5    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu7    npu7    VSS     npu6    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu8    npu8    VSS     npu7    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu9    npu9    VSS     npu8    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu10   npu10   VSS     npu9    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu11   npu11   VSS     npu10   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pu12   ndet    VSS     npu11   VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trip where the VDDC-driven sink overcomes the string, about 0.75 to 0.9 V
xmn_det    ndet    VDDC    VSS     VSS     sg13_hv_nmos w=0.5u  l=4u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ndet rises with VLS on a ramp from zero, so CLR is asserted from the start
xc_det     VLS     ndet                    cap_cmim     w=5u    l=5u

* ------------------------------------------------------------------------------
* CLR buffer
* ------------------------------------------------------------------------------
* Long devices hold the crossbar current of the slow ndet edge to about
* 0.1 uA, which the 2 MOhm feed can carry.
xmp_inv1   nbuf    ndet    VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn_inv1   nbuf    ndet    VSS     VSS     sg13_hv_nmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CLR high while VDDC is low
xmp_inv2   CLR     nbuf    VLS     VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_inv2   CLR     nbuf    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hysteresis, CLR holds ndet up until the sink clearly wins
xmp_hys    ndet    nbuf    nhys    VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_hysr   nhys    VSS     VLS     VLS     sg13_hv_pmos w=0.5u  l=20u   as=0.17p ad=0.17p ps=1.68u pd=1.68u

* core-side clear for the decoder reset
xmp_clrn   CLR_N   CLR     VDDC    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_clrn   CLR_N   CLR     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xw_npu1    npu1    VSS                     cparasitic   c=1f
xw_npu2    npu2    VSS                     cparasitic   c=1f
xw_npu3    npu3    VSS                     cparasitic   c=1f
xw_npu4    npu4    VSS                     cparasitic   c=1f
xw_npu5    npu5    VSS                     cparasitic   c=1f
xw_npu6    npu6    VSS                     cparasitic   c=1f
xw_npu7    npu7    VSS                     cparasitic   c=1f
xw_npu8    npu8    VSS                     cparasitic   c=1f
xw_npu9    npu9    VSS                     cparasitic   c=1f
xw_npu10   npu10   VSS                     cparasitic   c=1f
xw_npu11   npu11   VSS                     cparasitic   c=1f
xw_ndet    ndet    VSS                     cparasitic   c=2f
xw_nbuf    nbuf    VSS                     cparasitic   c=2f
xw_nhys    nhys    VSS                     cparasitic   c=1f
xw_ncl1    ncl1    VSS                     cparasitic   c=1f
xw_ncl2    ncl2    VSS                     cparasitic   c=1f
xw_clr     CLR     VSS                     cparasitic   c=10f
xw_clr_n   CLR_N   VSS                     cparasitic   c=5f
.ends tm_domain
