* ------------------------------------------------------------------------------
* bg_amp.spice    bandgap amplifier, weak-inversion NMOS pair
* ------------------------------------------------------------------------------
.subckt bg_amp VIN VSS NA NB PG IAMP VCLAMP

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Wide tail so that it stays saturated at 0.12 V of VDS (slow, 85 C, 1.6 V)
xmn_bias   IAMP  IAMP  VSS   VSS   sg13_hv_nmos w=20u l=10u as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u
xmn_tail   tail  IAMP  VSS   VSS   sg13_hv_nmos w=20u l=10u as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* Four 770 um2 instances a side give 3,080 um2 each for offset. W/L of 15.7
* keeps VGS low enough for the tail headroom at the halved npn current density.
* NB drives the diode side, so PG rises with NB and the core loop is negative.
xmn_pb1    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pb2    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pb3    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pb4    nmir  NB    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa1    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa2    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa3    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u
xmn_pa4    PG    NA    tail  VSS   sg13_hv_nmos w=55u l=14u as=18.7p ad=18.7p ps=110.68u pd=110.68u

* ------------------------------------------------------------------------------
* Load
* ------------------------------------------------------------------------------
* Two 24u/20u devices in series a side act as one 24u/40u load with four
* times the first cut's area. Its W/L of 0.6 keeps the current density of the
* core mirror units, so the balanced output sits at the core gate voltage.
xmp_lda1   lda   nmir  VIN   VIN   sg13_hv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u  pd=48.68u
xmp_lda2   nmir  nmir  lda   VIN   sg13_hv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u  pd=48.68u
xmp_ldb1   ldb   nmir  VIN   VIN   sg13_hv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u  pd=48.68u
xmp_ldb2   PG    nmir  ldb   VIN   sg13_hv_pmos w=24u l=20u as=8.16p ad=8.16p ps=48.68u  pd=48.68u

* While the core is off the diode carries no current and nmir rises with
* VIN. The clamp of bg_startup's kind holds it within 3.3 V of NB at 0 V.
xmp_clamp  VSS   VCLAMP nmir  VIN   sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u  pd=80.68u

* wire loads
xw_tail    tail  VSS cparasitic c=40f
xw_nmir    nmir  VSS cparasitic c=20f
.ends bg_amp
