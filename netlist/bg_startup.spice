* ------------------------------------------------------------------------------
* bg_startup.spice    bandgap start-up, current-ratio release
* ------------------------------------------------------------------------------
.subckt bg_startup VIN VSS PG PGS NB NT VREF

* ------------------------------------------------------------------------------
* Sense leg
* ------------------------------------------------------------------------------
* A quarter of a core mirror unit into NS
xmp_sense  NS     PGS   VIN    VIN  sg13_hv_pmos w=2u   l=20u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Bipolar sink
* ------------------------------------------------------------------------------
* Four QK units copy the core's npn current density with their emitters one RE
* unit lower. The extra VBE grows at cold, which keeps the release between 65
* and 90% of the core current over temperature. Their bases sit on NB, which
* leads NA during a start-up, so the release is not held back by the lag on NA.
xqk1       kc     NB    NT     VSS  npn13G2 selft=0
xqk2       kc     NB    NT     VSS  npn13G2 selft=0
xqk3       kc     NB    NT     VSS  npn13G2 selft=0
xqk4       kc     NB    NT     VSS  npn13G2 selft=0

* The cascode holds QK's collector two NMOS diodes less one VGS above VSS,
* which keeps its VCE near 0.5 V and under BVCEO at any VIN.
xmp_casb   vc     PGS   VIN    VIN  sg13_hv_pmos w=1u   l=20u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_casb1  vc     vc    vcm    VSS  sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_casb2  vcm    vcm   VSS    VSS  sg13_hv_nmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_casc   nq     vc    kc     VSS  sg13_hv_nmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Small mirrors, so the sink follows the core current within nanoseconds
xmp_qk     nq     nq    VIN    VIN  sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmp_copy   nk     nq    VIN    VIN  sg13_hv_pmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_copy   nk     nk    VSS    VSS  sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_sink   NS     nk    VSS    VSS  sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* At VIN 1.6 V a strong start can leave the core saturated with VREF above
* 1 V, where QK runs out of headroom and the sense leg wins again. This weak
* VREF-gated sink only conducts there and releases the injector.
xmn_over   NS     VREF  VSS    VSS  sg13_hv_nmos w=1u   l=20u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* ------------------------------------------------------------------------------
* Kick
* ------------------------------------------------------------------------------
* A weak leak into NS starts the loop from the zero-current state. Its gates
* sit on NB, so once the core runs no kick device sees more than VIN - NB.
* Each 20 um unit keeps clear of the false node voltages of longer hv PMOS.
xmp_kick1  kick1  NB    VIN    VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick2  kick2  NB    kick1  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick3  kick3  NB    kick2  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick4  kick4  NB    kick3  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick5  kick5  NB    kick4  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick6  kick6  NB    kick5  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick7  kick7  NB    kick6  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick8  kick8  NB    kick7  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick9  kick9  NB    kick8  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmp_kick10 NS     NB    kick9  VIN  sg13_hv_pmos w=0.15u l=20u  as=0.05p ad=0.05p ps=0.98u pd=0.98u

* The stack charges its own channel too slowly to act within a supply ramp,
* so a small cap from VIN feeds NS while VIN rises. The injector limit keeps
* that harmless on fast edges.
xkick_cap  VIN    NS    cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------
* The excess of sense and kick over the sink is mirrored about 270 to 1, and
* the 24-unit source string limits the pull on PG to a few hundred nA. PG then
* falls slowly enough for the core nodes to follow, and the sink releases the
* injector before PG passes its working level.
* The cascode, gated from VIN, keeps the injector's VGD under 3.3 V.
xmn_diode  NS     NS    VSS    VSS  sg13_hv_nmos w=0.15u l=1u   as=0.05p ad=0.05p ps=0.98u  pd=0.98u
xmn_inject ninj   NS    nsrc   VSS  sg13_hv_nmos w=40u  l=1u   as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmn_icasc  PG     VIN   ninj   VSS  sg13_hv_nmos w=20u  l=0.6u as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xrs_01     nsrc   rs_01 VSS    rppd w=1u l=32u b=0
xrs_02     rs_01  rs_02 VSS    rppd w=1u l=32u b=0
xrs_03     rs_02  rs_03 VSS    rppd w=1u l=32u b=0
xrs_04     rs_03  rs_04 VSS    rppd w=1u l=32u b=0
xrs_05     rs_04  rs_05 VSS    rppd w=1u l=32u b=0
xrs_06     rs_05  rs_06 VSS    rppd w=1u l=32u b=0
xrs_07     rs_06  rs_07 VSS    rppd w=1u l=32u b=0
xrs_08     rs_07  rs_08 VSS    rppd w=1u l=32u b=0
xrs_09     rs_08  rs_09 VSS    rppd w=1u l=32u b=0
xrs_10     rs_09  rs_10 VSS    rppd w=1u l=32u b=0
xrs_11     rs_10  rs_11 VSS    rppd w=1u l=32u b=0
xrs_12     rs_11  rs_12 VSS    rppd w=1u l=32u b=0
xrs_13     rs_12  rs_13 VSS    rppd w=1u l=32u b=0
xrs_14     rs_13  rs_14 VSS    rppd w=1u l=32u b=0
xrs_15     rs_14  rs_15 VSS    rppd w=1u l=32u b=0
xrs_16     rs_15  rs_16 VSS    rppd w=1u l=32u b=0
xrs_17     rs_16  rs_17 VSS    rppd w=1u l=32u b=0
xrs_18     rs_17  rs_18 VSS    rppd w=1u l=32u b=0
xrs_19     rs_18  rs_19 VSS    rppd w=1u l=32u b=0
xrs_20     rs_19  rs_20 VSS    rppd w=1u l=32u b=0
xrs_21     rs_20  rs_21 VSS    rppd w=1u l=32u b=0
xrs_22     rs_21  rs_22 VSS    rppd w=1u l=32u b=0
xrs_23     rs_22  rs_23 VSS    rppd w=1u l=32u b=0
xrs_24     rs_23  VSS   VSS    rppd w=1u l=32u b=0

* wire loads
xw_ns      NS     VSS cparasitic c=5f
xw_nq      nq     VSS cparasitic c=5f
.ends bg_startup
