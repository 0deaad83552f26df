* ------------------------------------------------------------------------------
* ldo_driver.spice    pass-gate driver, degenerated NMOS into PMOS diode
* ------------------------------------------------------------------------------
.subckt ldo_driver VIN VSS VG PG NHOLD VOUT

* Transconductor. 5 kOhm of degeneration trades gm at 10 mA for amplifier
* gain. More would lift VG out of the amplifier's range at 1.6 V, slow, 85 C.
xmn_drv  PG    VG    nsrc  VSS  sg13_hv_nmos w=10u  l=1u   as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u
xr_deg   nsrc  VSS   VSS        rppd         w=1u   l=19.2u

* diode, one five-hundredth of the pass device
xmp_dio  PG    PG    VIN   VIN  sg13_hv_pmos w=5u   l=0.5u as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u

* A sixteenth of the bandgap's NHOLD diode, 0.6 to 5 nA that needs no
* start-up, so the diode never floats while the driver is off. The pass
* copies it as about 2.5 uA at most, under the divider's 5 uA.
xmn_hold PG    NHOLD VSS   VSS  sg13_hv_nmos w=0.5u l=4u   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
* Boost while VOUT is low. A copy of NHOLD's current feeds the diode at en
* until VOUT passes about 0.7 V and turns the steal device on. Until then
* the boost sinks 3 to 27 uA from PG, so the pass gate stays a full diode
* below VIN through a 1 us return of VIN from a dip with VOUT at 0 V.
xmn_bref nbref NHOLD VSS   VSS  sg13_hv_nmos w=8u   l=4u   as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xmp_bref nbref nbref VIN   VIN  sg13_hv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmp_ben  en    nbref VIN   VIN  sg13_hv_pmos w=4u   l=4u   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn_ben  en    en    VSS   VSS  sg13_hv_nmos w=0.5u l=4u   as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xmn_steal en   VOUT  VSS   VSS  sg13_hv_nmos w=4u   l=1u   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmn_boost PG   en    VSS   VSS  sg13_hv_nmos w=20u  l=0.5u as=6.8p   ad=6.8p   ps=40.68u  pd=40.68u
* Gate pole near four times the unity-gain frequency at light load, for the
* roll-off at the bond-wire resonance. It also holds PG to VIN for rejection.
xc_pg    PG    VIN                   cap_cmim     w=57.7u l=57.7u

* wire loads
xw_nsrc  nsrc  VSS  cparasitic c=5f
.ends ldo_driver
