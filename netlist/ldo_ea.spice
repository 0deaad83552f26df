* ------------------------------------------------------------------------------
* ldo_ea.spice    regulator error amplifier, PMOS input pair
* ------------------------------------------------------------------------------
.subckt ldo_ea VIN VSS VREF FB VG IEA

* ------------------------------------------------------------------------------
* Bias turn-round
* ------------------------------------------------------------------------------
* IEA arrives as a sourced current, so an NMOS mirror turns it into the sink
* that the PMOS reference diode needs.
xmn_in   IEA   IEA   VSS  VSS  sg13_hv_nmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u   pd=8.68u
xmn_out  nref  IEA   VSS  VSS  sg13_hv_nmos w=4u   l=10u ng=1 as=1.36p ad=1.36p ps=8.68u   pd=8.68u
xmp_ref  nref  nref  VIN  VIN  sg13_hv_pmos w=10u  l=2u  ng=1 as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u

* tail, two units of the reference for 3 uA, saturated above 0.1 V of VSD
xmp_tl1  tail  nref  VIN  VIN  sg13_hv_pmos w=10u  l=2u  ng=1 as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u
xmp_tl2  tail  nref  VIN  VIN  sg13_hv_pmos w=10u  l=2u  ng=1 as=3.4p  ad=3.4p  ps=20.68u  pd=20.68u

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* 160 um2 each for 0.5 mV sigma. W/L of 160 keeps the pair in weak inversion,
* so the tail holds 0.19 V of VSD at 1.5 V, slow and -40 C. Two fingers halve
* the drain area on VG.
xmp_inr  nmir  VREF  tail tail sg13_hv_pmos w=160u l=1u  ng=2 as=54.4p ad=30.4p ps=321.36u pd=160.76u
xmp_inf  VG    FB    tail tail sg13_hv_pmos w=160u l=1u  ng=2 as=54.4p ad=30.4p ps=321.36u pd=160.76u

* Mirror load, 0.45 mV sigma at the input. W/L of 2.5 puts nmir halfway
* between the driver gate levels at 0.1 and 10 mA, which centres the load term.
xmn_lda  nmir  nmir  VSS  VSS  sg13_hv_nmos w=20u  l=8u  ng=2 as=6.8p  ad=3.8p  ps=41.36u  pd=20.76u
xmn_ldb  VG    nmir  VSS  VSS  sg13_hv_nmos w=20u  l=8u  ng=2 as=6.8p  ad=3.8p  ps=41.36u  pd=20.76u

* The 3 MOhm link across the load sets the gain near 45 (gm times half of it).
* Its own capacitance dominates VG, so it is no longer than that gain needs.
xr_gn1   VG    ngn1  VSS       rppd         w=0.5u l=1922u
xr_gn2   ngn1  ngn2  VSS       rppd         w=0.5u l=1922u
xr_gn3   ngn2  nmir  VSS       rppd         w=0.5u l=1922u

* wire loads
xw_tail  tail  VSS  cparasitic c=10f
xw_nmir  nmir  VSS  cparasitic c=5f
xw_vg    VG    VSS  cparasitic c=10f
.ends ldo_ea
