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

* tail, 15 fingers of the reference unit for 22.5 uA
xmp_tail tail  nref  VIN  VIN  sg13_hv_pmos w=150u l=2u  ng=15 as=27.2p ad=27.2p ps=165.4u  pd=165.4u

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------
* 160 um2 each for 0.5 mV sigma. W/L of 160 keeps the pair in weak inversion,
* so the tail holds 0.19 V of VSD at 1.5 V, slow and -40 C. Two fingers halve
* the drain area on VG.
xmp_inr  nmir  VREF  tail tail sg13_hv_pmos w=160u l=1u  ng=2 as=54.4p ad=30.4p ps=321.36u pd=160.76u
xmp_inf  VG    FB    tail tail sg13_hv_pmos w=160u l=1u  ng=2 as=54.4p ad=30.4p ps=321.36u pd=160.76u

* mirror load, W/L of 10 for nmir halfway between the driver gate levels
xmn_lda  nmir  nmir  VSS  VSS  sg13_hv_nmos w=40u  l=4u   ng=2 as=13.6p ad=7.6p  ps=81.36u  pd=40.76u
xmn_ldb  VG    nmir  VSS  VSS  sg13_hv_nmos w=40u  l=4u   ng=2 as=13.6p ad=7.6p  ps=81.36u  pd=40.76u

* The 1.8 MOhm link sets the gain near 100 (gm times half of it).
xr_gn1   VG    ngn1  VSS       rppd         w=0.5u l=576u
xr_gn2   ngn1  ngn2  VSS       rppd         w=0.5u l=576u
xr_gn3   ngn2  ngn3  VSS       rppd         w=0.5u l=576u
xr_gn4   ngn3  ngn4  VSS       rppd         w=0.5u l=576u
xr_gn5   ngn4  ngn5  VSS       rppd         w=0.5u l=576u
xr_gn6   ngn5  nmir  VSS       rppd         w=0.5u l=576u

* wire loads
xw_tail  tail  VSS  cparasitic c=10f
xw_nmir  nmir  VSS  cparasitic c=5f
xw_vg    VG    VSS  cparasitic c=10f
.ends ldo_ea
