* ------------------------------------------------------------------------------
* bg_startup.spice    bandgap start-up with VBE release and PG clamp
* ------------------------------------------------------------------------------
.subckt bg_startup VIN VSS PG PGS VCLAMP NHOLD

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* A PMOS diode over 20 rhigh units (5.4 MOhm), 0.08 to 0.67 uA from VIN 1.6
* to 3.6 V. It needs no start-up, so the kick and the clamp act from the
* first ramp. The clamp tap sits one diode and a fifth of the rest below VIN.
xmp_bias   vbias  vbias  VIN    VIN  sg13_hv_pmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xrb_01     vbias  rb_01  VSS    rhigh w=0.5u l=100u b=0
xrb_02     rb_01  rb_02  VSS    rhigh w=0.5u l=100u b=0
xrb_03     rb_02  rb_03  VSS    rhigh w=0.5u l=100u b=0
xrb_04     rb_03  VCLAMP VSS    rhigh w=0.5u l=100u b=0
xrb_05     VCLAMP rb_05  VSS    rhigh w=0.5u l=100u b=0
xrb_06     rb_05  rb_06  VSS    rhigh w=0.5u l=100u b=0
xrb_07     rb_06  rb_07  VSS    rhigh w=0.5u l=100u b=0
xrb_08     rb_07  rb_08  VSS    rhigh w=0.5u l=100u b=0
xrb_09     rb_08  rb_09  VSS    rhigh w=0.5u l=100u b=0
xrb_10     rb_09  rb_10  VSS    rhigh w=0.5u l=100u b=0
xrb_11     rb_10  rb_11  VSS    rhigh w=0.5u l=100u b=0
xrb_12     rb_11  rb_12  VSS    rhigh w=0.5u l=100u b=0
xrb_13     rb_12  rb_13  VSS    rhigh w=0.5u l=100u b=0
xrb_14     rb_13  rb_14  VSS    rhigh w=0.5u l=100u b=0
xrb_15     rb_14  rb_15  VSS    rhigh w=0.5u l=100u b=0
xrb_16     rb_15  rb_16  VSS    rhigh w=0.5u l=100u b=0
xrb_17     rb_16  rb_17  VSS    rhigh w=0.5u l=100u b=0
xrb_18     rb_17  rb_18  VSS    rhigh w=0.5u l=100u b=0
xrb_19     rb_18  rb_19  VSS    rhigh w=0.5u l=100u b=0
xrb_20     rb_19  VSS    VSS    rhigh w=0.5u l=100u b=0

* An eighth of the bias sets NHOLD for the pass driver's hold current,
* which keeps the pass gate a diode below VIN while the regulator is off.
xmp_hold   NHOLD  vbias  VIN    VIN  sg13_hv_pmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u
xmn_hold   NHOLD  NHOLD  VSS    VSS  sg13_hv_nmos w=8u   l=4u   as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* PG clamp
* ------------------------------------------------------------------------------
* While the core is off, the compensation cap lifts PG with VIN. The clamp
* holds it one bias diode and a fifth of the string below VIN (2.9 to 3.0 V
* at VIN 3.6 V, 16 uA on a 1 us return from a dip), so no device gated by PG
* sees more than 3.3 V from a drain at 0 V. The working PG sits 0.35 V or
* more lower, where the clamp leaks 0.2 nA at the fast corner and 85 C.
xmp_clamp  VSS    VCLAMP PG     VIN  sg13_hv_pmos w=100u l=0.5u as=34p  ad=34p  ps=200.68u pd=200.68u

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------
* A core mirror unit, a quarter of a leg, into 40 rppd units of four times
* the R unit length, so rr stands at 0.9 R2 times the leg current. Until the
* core's npn conduct, the whole leg current runs in R2 and rr stays under
* VBE. At the working point rr would reach 0.9 times the bandgap voltage, so
* the release comes past the npn turn-on, at a fraction of the core current
* that follows VBE1 over temperature and process, because rr and QS track
* the core's own R2 and Q1.
xmp_rep    rr     PGS    VIN    VIN  sg13_hv_pmos w=8u   l=20u  as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrr_01     rr     rr_01  VSS    rppd w=1u l=128u b=0
xrr_02     rr_01  rr_02  VSS    rppd w=1u l=128u b=0
xrr_03     rr_02  rr_03  VSS    rppd w=1u l=128u b=0
xrr_04     rr_03  rr_04  VSS    rppd w=1u l=128u b=0
xrr_05     rr_04  rr_05  VSS    rppd w=1u l=128u b=0
xrr_06     rr_05  rr_06  VSS    rppd w=1u l=128u b=0
xrr_07     rr_06  rr_07  VSS    rppd w=1u l=128u b=0
xrr_08     rr_07  rr_08  VSS    rppd w=1u l=128u b=0
xrr_09     rr_08  rr_09  VSS    rppd w=1u l=128u b=0
xrr_10     rr_09  rr_10  VSS    rppd w=1u l=128u b=0
xrr_11     rr_10  rr_11  VSS    rppd w=1u l=128u b=0
xrr_12     rr_11  rr_12  VSS    rppd w=1u l=128u b=0
xrr_13     rr_12  rr_13  VSS    rppd w=1u l=128u b=0
xrr_14     rr_13  rr_14  VSS    rppd w=1u l=128u b=0
xrr_15     rr_14  rr_15  VSS    rppd w=1u l=128u b=0
xrr_16     rr_15  rr_16  VSS    rppd w=1u l=128u b=0
xrr_17     rr_16  rr_17  VSS    rppd w=1u l=128u b=0
xrr_18     rr_17  rr_18  VSS    rppd w=1u l=128u b=0
xrr_19     rr_18  rr_19  VSS    rppd w=1u l=128u b=0
xrr_20     rr_19  rr_20  VSS    rppd w=1u l=128u b=0
xrr_21     rr_20  rr_21  VSS    rppd w=1u l=128u b=0
xrr_22     rr_21  rr_22  VSS    rppd w=1u l=128u b=0
xrr_23     rr_22  rr_23  VSS    rppd w=1u l=128u b=0
xrr_24     rr_23  rr_24  VSS    rppd w=1u l=128u b=0
xrr_25     rr_24  rr_25  VSS    rppd w=1u l=128u b=0
xrr_26     rr_25  rr_26  VSS    rppd w=1u l=128u b=0
xrr_27     rr_26  rr_27  VSS    rppd w=1u l=128u b=0
xrr_28     rr_27  rr_28  VSS    rppd w=1u l=128u b=0
xrr_29     rr_28  rr_29  VSS    rppd w=1u l=128u b=0
xrr_30     rr_29  rr_30  VSS    rppd w=1u l=128u b=0
xrr_31     rr_30  rr_31  VSS    rppd w=1u l=128u b=0
xrr_32     rr_31  rr_32  VSS    rppd w=1u l=128u b=0
xrr_33     rr_32  rr_33  VSS    rppd w=1u l=128u b=0
xrr_34     rr_33  rr_34  VSS    rppd w=1u l=128u b=0
xrr_35     rr_34  rr_35  VSS    rppd w=1u l=128u b=0
xrr_36     rr_35  rr_36  VSS    rppd w=1u l=128u b=0
xrr_37     rr_36  rr_37  VSS    rppd w=1u l=128u b=0
xrr_38     rr_37  rr_38  VSS    rppd w=1u l=128u b=0
xrr_39     rr_38  rr_39  VSS    rppd w=1u l=128u b=0
xrr_40     rr_39  VSS    VSS    rppd w=1u l=128u b=0

* QS clamps rr at one VBE and takes the excess of the replica over its
* resistors. QM copies that excess eight times onto ns. QS's base never
* sees more than the excess, so QM saturates only softly once released.
xqs        rr     rr     VSS    VSS  npn13G2 selft=0
xqm1       ns     rr     VSS    VSS  npn13G2 selft=0
xqm2       ns     rr     VSS    VSS  npn13G2 selft=0
xqm3       ns     rr     VSS    VSS  npn13G2 selft=0
xqm4       ns     rr     VSS    VSS  npn13G2 selft=0
xqm5       ns     rr     VSS    VSS  npn13G2 selft=0
xqm6       ns     rr     VSS    VSS  npn13G2 selft=0
xqm7       ns     rr     VSS    VSS  npn13G2 selft=0
xqm8       ns     rr     VSS    VSS  npn13G2 selft=0

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------
* A sixteenth of a leg and the kick (half the bias) feed ns. Until QM
* takes them, the diode does, and the injector pulls PG with 16 times that
* current. QM's collectors sit on the diode, so their VCE stays under 0.8 V
* at any VIN.
xmp_feed   ns     PGS    VIN    VIN  sg13_hv_pmos w=2u   l=20u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmp_kick   ns     vbias  VIN    VIN  sg13_hv_pmos w=2u   l=4u   as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmn_diode  ns     ns     VSS    VSS  sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xmn_inject PG     ns     VSS    VSS  sg13_hv_nmos w=16u  l=2u   as=5.44p ad=5.44p ps=32.68u pd=32.68u

* wire loads
xw_rr      rr     VSS cparasitic c=5f
xw_ns      ns     VSS cparasitic c=5f
.ends bg_startup
