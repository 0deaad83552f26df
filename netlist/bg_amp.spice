* ------------------------------------------------------------------------------
* bg_amp.spice    bandgap amplifier, weak-inversion NMOS pair
* ------------------------------------------------------------------------------
.subckt bg_amp VIN VSS NA NB PG IAMP

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Wide tail so that it stays saturated at 0.12 V of VDS (slow, 85 C, 1.6 V)
xmn_bias   IAMP  IAMP  VSS   VSS   sg13_hv_nmos w=20u l=10u as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u
xmn_tail   tail  IAMP  VSS   VSS   sg13_hv_nmos w=20u l=10u as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Two 550 um2 instances a side give 1,100 um2 each for offset. W/L of 11
* keeps VGS low enough for the tail headroom.
* NB drives the diode side, so PG rises with NB and the core loop is negative.
xmn_pb1    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=10u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pb2    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=10u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa1    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=10u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa2    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=10u as=18.7p ad=18.7p ps=110.68u pd=110.68u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* Same current density as the core mirror units, so the balanced output sits
* at the core gate voltage
xmp_lda    nmir  nmir  VIN   VIN   sg13_hv_pmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u  pd=24.68u
xmp_ldb    PG    nmir  VIN   VIN   sg13_hv_pmos w=12u l=20u as=4.08p ad=4.08p ps=24.68u  pd=24.68u

* wire loads
xw_tail    tail  VSS cparasitic c=20f
xw_nmir    nmir  VSS cparasitic c=10f
.ends bg_amp
