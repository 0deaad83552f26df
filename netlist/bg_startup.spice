* ------------------------------------------------------------------------------
* bg_startup.spice    bandgap start-up, current-ratio release
* ------------------------------------------------------------------------------
.subckt bg_startup VIN VSS PG NA NT VREF

* ------------------------------------------------------------------------------
* Sense leg
* ------------------------------------------------------------------------------
* Four stacked devices copy one eighth of a core mirror unit into NS.
xmp_sense1 sense1 PG    VIN    VIN  sg13_hv_pmos w=2u   l=10u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmp_sense2 sense2 PG    sense1 VIN  sg13_hv_pmos w=2u   l=10u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmp_sense3 sense3 PG    sense2 VIN  sg13_hv_pmos w=2u   l=10u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmp_sense4 NS     PG    sense3 VIN  sg13_hv_pmos w=2u   l=10u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Bipolar sink
* ------------------------------------------------------------------------------
* QK copies the Q1 current density with its emitter one RE unit lower. The
* extra VBE grows at cold, which keeps the release between 65 and 90% of the
* core current over temperature.
xqk        nq     NA    NT     VSS  npn13G2 selft=0
xmp_qk1    nq     nq    VIN    VIN  sg13_hv_pmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_qk2    nq     nq    VIN    VIN  sg13_hv_pmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_qk3    nq     nq    VIN    VIN  sg13_hv_pmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_copy1  nk     nq    VIN    VIN  sg13_hv_pmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_copy2  nk     nq    VIN    VIN  sg13_hv_pmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_copy   nk     nk    VSS    VSS  sg13_hv_nmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_sink   NS     nk    VSS    VSS  sg13_hv_nmos w=8u   l=10u  as=2.72p ad=2.72p ps=16.68u pd=16.68u

* At VIN 1.6 V a strong start can leave the core saturated with VREF above
* 1 V, where QK runs out of headroom and the sense leg wins again. This weak
* VREF-gated sink only conducts there and releases the injector.
xmn_over   NS     VREF  VSS    VSS  sg13_hv_nmos w=1u   l=20u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Kick
* ------------------------------------------------------------------------------
* A weak VIN-fed leak into NS starts the loop from the zero-current state.
* The bipolar sink must outweigh it at 3.6 V, fast and hot, so it is kept at
* about 20 nA at 3.3 V. A longer stack stops the DC solver at -40 C.
* The stack charges its own channel too slowly to act within a supply ramp,
* so a small cap from VIN feeds NS while VIN rises or returns from a dip.
xkick_cap  VIN    NS    cap_cmim w=10u l=10u
xmp_kick1  kick1  VSS   VIN    VIN  sg13_hv_pmos w=0.15u l=200u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick2  kick2  VSS   kick1  VIN  sg13_hv_pmos w=0.15u l=200u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick3  kick3  VSS   kick2  VIN  sg13_hv_pmos w=0.15u l=200u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick4  kick4  VSS   kick3  VIN  sg13_hv_pmos w=0.15u l=200u as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick5  NS     VSS   kick4  VIN  sg13_hv_pmos w=0.15u l=200u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------
* The excess of sense and kick over the sink is mirrored about 440 to 1 onto PG.
* With the sink ahead NS falls to VSS and the injector is off.
xmn_diode  NS     NS    VSS    VSS  sg13_hv_nmos w=0.3u l=4u   as=0.10p ad=0.10p ps=1.28u  pd=1.28u
xmn_inject PG     NS    VSS    VSS  sg13_hv_nmos w=20u  l=0.6u as=6.8p  ad=6.8p  ps=40.68u  pd=40.68u

* wire loads
xw_ns      NS     VSS cparasitic c=5f
xw_nq      nq     VSS cparasitic c=5f
.ends bg_startup
