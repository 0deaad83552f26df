* ------------------------------------------------------------------------------
* tm_mux.spice    analog test multiplexer onto ATEST
* ------------------------------------------------------------------------------
.subckt tm_mux VIN VLS VSS SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ VREF TAP IBT IPARK ATEST

* ------------------------------------------------------------------------------
* Transmission gates
* ------------------------------------------------------------------------------
* Every PMOS bulk is on VIN, not VLS: VLS rises only once the bandgap runs
* and falls to 0 V in a dip, and bulks on VLS were forward-biased by up to
* 0.65 V in the supply bench (design notes 3.9). VIN is above every
* terminal whenever the regulator is powered. The PMOS halves pass little
* near 0.6 V anyway; the NMOS halves carry the reads. Minimum length and
* 2 um keep the closed leakage in the picoamp range at 85 C.

* path 0, park
xmn_tg0    IPARK   SEL0    ATEST   VSS     sg13_hv_nmos w=2u    l=0.6u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tg0    IPARK   SELB0   ATEST   VIN     sg13_hv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* path 1, VREF
xmn_tg1    VREF    SEL1    ATEST   VSS     sg13_hv_nmos w=2u    l=0.6u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tg1    VREF    SELB1   ATEST   VIN     sg13_hv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* path 2, divider tap
xmn_tg2    ntap    SEL2    ATEST   VSS     sg13_hv_nmos w=2u    l=0.6u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tg2    ntap    SELB2   ATEST   VIN     sg13_hv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* path 3, bias current
xmn_tg3    IBT     SEL3    ATEST   VSS     sg13_hv_nmos w=2u    l=0.6u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xmp_tg3    IBT     SELB3   ATEST   VIN     sg13_hv_pmos w=2u    l=0.5u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* IBT is shunted to VSS while its path is closed, so the sourced current
* cannot lift IBT and leak through its gate.
xmn_ibt    IBT     SELB3   VSS     VSS     sg13_hv_nmos w=1u    l=0.6u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Before VLS rises the shunt is off and the core mirror would lift IBT to
* VIN, 3.6 V across the gates of the shunt and the NMOS half. Two NMOS diodes
* hold it at 1.2 to 1.9 V for 1 to 6 uA and under 2.6 V for 50 uA. At the
* 0.5 V of a read they draw 7 fA (ss, -40 C) to 0.56 nA (ff, 85 C) of the
* microamps read (scratch DC sweeps of the pair).
xmn_clamp1 IBT     IBT     nclamp  VSS     sg13_hv_nmos w=4u    l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmn_clamp2 nclamp  nclamp  VSS     VSS     sg13_hv_nmos w=4u    l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ------------------------------------------------------------------------------
* Tap isolation
* ------------------------------------------------------------------------------
* 300 kOhm in ten units of 30 kOhm keeps the pad and tester off FB
xr_tap1    TAP     ntap_1  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap2    ntap_1  ntap_2  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap3    ntap_2  ntap_3  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap4    ntap_3  ntap_4  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap5    ntap_4  ntap_5  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap6    ntap_5  ntap_6  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap7    ntap_6  ntap_7  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap8    ntap_7  ntap_8  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap9    ntap_8  ntap_9  VSS             rppd         w=0.5u  l=59u   b=0
xr_tap10   ntap_9  ntap    VSS             rppd         w=0.5u  l=59u   b=0

* ------------------------------------------------------------------------------
* Park replica
* ------------------------------------------------------------------------------
* IPARK runs into four copies of R3 (25 bg_core units and the trim segment
* each), so the node sits near VREF and tracks it over the resistor corners.
* The tester's 100 MOhm meter loads the 0.9 MOhm replica by about 0.9%, and
* one unit more makes up for it. Without it the park sat 6 to 8 mV under
* VREF, and VREF dipped by as much when its path opened.
xr_park1   IPARK   npark1  VSS             rppd         w=1u    l=32u   b=0
xr_park2   npark1  npark2  VSS             rppd         w=1u    l=32u   b=0
xr_park3   npark2  npark3  VSS             rppd         w=1u    l=32u   b=0
xr_park4   npark3  npark4  VSS             rppd         w=1u    l=32u   b=0
xr_park5   npark4  npark5  VSS             rppd         w=1u    l=32u   b=0
xr_park6   npark5  npark6  VSS             rppd         w=1u    l=32u   b=0
xr_park7   npark6  npark7  VSS             rppd         w=1u    l=32u   b=0
xr_park8   npark7  npark8  VSS             rppd         w=1u    l=32u   b=0
xr_park9   npark8  npark9  VSS             rppd         w=1u    l=32u   b=0
xr_park10  npark9  npark10 VSS             rppd         w=1u    l=32u   b=0
xr_park11  npark10 npark11 VSS             rppd         w=1u    l=32u   b=0
xr_park12  npark11 npark12 VSS             rppd         w=1u    l=32u   b=0
xr_park13  npark12 npark13 VSS             rppd         w=1u    l=32u   b=0
xr_park14  npark13 npark14 VSS             rppd         w=1u    l=32u   b=0
xr_park15  npark14 npark15 VSS             rppd         w=1u    l=32u   b=0
xr_park16  npark15 npark16 VSS             rppd         w=1u    l=32u   b=0
xr_park17  npark16 npark17 VSS             rppd         w=1u    l=32u   b=0
xr_park18  npark17 npark18 VSS             rppd         w=1u    l=32u   b=0
xr_park19  npark18 npark19 VSS             rppd         w=1u    l=32u   b=0
xr_park20  npark19 npark20 VSS             rppd         w=1u    l=32u   b=0
xr_park21  npark20 npark21 VSS             rppd         w=1u    l=32u   b=0
xr_park22  npark21 npark22 VSS             rppd         w=1u    l=32u   b=0
xr_park23  npark22 npark23 VSS             rppd         w=1u    l=32u   b=0
xr_park24  npark23 npark24 VSS             rppd         w=1u    l=32u   b=0
xr_park25  npark24 npark25 VSS             rppd         w=1u    l=32u   b=0
xr_park26  npark25 npark26 VSS             rppd         w=1u    l=11.2u b=0
xr_park27  npark26 npark27 VSS             rppd         w=1u    l=32u   b=0
xr_park28  npark27 npark28 VSS             rppd         w=1u    l=32u   b=0
xr_park29  npark28 npark29 VSS             rppd         w=1u    l=32u   b=0
xr_park30  npark29 npark30 VSS             rppd         w=1u    l=32u   b=0
xr_park31  npark30 npark31 VSS             rppd         w=1u    l=32u   b=0
xr_park32  npark31 npark32 VSS             rppd         w=1u    l=32u   b=0
xr_park33  npark32 npark33 VSS             rppd         w=1u    l=32u   b=0
xr_park34  npark33 npark34 VSS             rppd         w=1u    l=32u   b=0
xr_park35  npark34 npark35 VSS             rppd         w=1u    l=32u   b=0
xr_park36  npark35 npark36 VSS             rppd         w=1u    l=32u   b=0
xr_park37  npark36 npark37 VSS             rppd         w=1u    l=32u   b=0
xr_park38  npark37 npark38 VSS             rppd         w=1u    l=32u   b=0
xr_park39  npark38 npark39 VSS             rppd         w=1u    l=32u   b=0
xr_park40  npark39 npark40 VSS             rppd         w=1u    l=32u   b=0
xr_park41  npark40 npark41 VSS             rppd         w=1u    l=32u   b=0
xr_park42  npark41 npark42 VSS             rppd         w=1u    l=32u   b=0
xr_park43  npark42 npark43 VSS             rppd         w=1u    l=32u   b=0
xr_park44  npark43 npark44 VSS             rppd         w=1u    l=32u   b=0
xr_park45  npark44 npark45 VSS             rppd         w=1u    l=32u   b=0
xr_park46  npark45 npark46 VSS             rppd         w=1u    l=32u   b=0
xr_park47  npark46 npark47 VSS             rppd         w=1u    l=32u   b=0
xr_park48  npark47 npark48 VSS             rppd         w=1u    l=32u   b=0
xr_park49  npark48 npark49 VSS             rppd         w=1u    l=32u   b=0
xr_park50  npark49 npark50 VSS             rppd         w=1u    l=32u   b=0
xr_park51  npark50 npark51 VSS             rppd         w=1u    l=32u   b=0
xr_park52  npark51 npark52 VSS             rppd         w=1u    l=11.2u b=0
xr_park53  npark52 npark53 VSS             rppd         w=1u    l=32u   b=0
xr_park54  npark53 npark54 VSS             rppd         w=1u    l=32u   b=0
xr_park55  npark54 npark55 VSS             rppd         w=1u    l=32u   b=0
xr_park56  npark55 npark56 VSS             rppd         w=1u    l=32u   b=0
xr_park57  npark56 npark57 VSS             rppd         w=1u    l=32u   b=0
xr_park58  npark57 npark58 VSS             rppd         w=1u    l=32u   b=0
xr_park59  npark58 npark59 VSS             rppd         w=1u    l=32u   b=0
xr_park60  npark59 npark60 VSS             rppd         w=1u    l=32u   b=0
xr_park61  npark60 npark61 VSS             rppd         w=1u    l=32u   b=0
xr_park62  npark61 npark62 VSS             rppd         w=1u    l=32u   b=0
xr_park63  npark62 npark63 VSS             rppd         w=1u    l=32u   b=0
xr_park64  npark63 npark64 VSS             rppd         w=1u    l=32u   b=0
xr_park65  npark64 npark65 VSS             rppd         w=1u    l=32u   b=0
xr_park66  npark65 npark66 VSS             rppd         w=1u    l=32u   b=0
xr_park67  npark66 npark67 VSS             rppd         w=1u    l=32u   b=0
xr_park68  npark67 npark68 VSS             rppd         w=1u    l=32u   b=0
xr_park69  npark68 npark69 VSS             rppd         w=1u    l=32u   b=0
xr_park70  npark69 npark70 VSS             rppd         w=1u    l=32u   b=0
xr_park71  npark70 npark71 VSS             rppd         w=1u    l=32u   b=0
xr_park72  npark71 npark72 VSS             rppd         w=1u    l=32u   b=0
xr_park73  npark72 npark73 VSS             rppd         w=1u    l=32u   b=0
xr_park74  npark73 npark74 VSS             rppd         w=1u    l=32u   b=0
xr_park75  npark74 npark75 VSS             rppd         w=1u    l=32u   b=0
xr_park76  npark75 npark76 VSS             rppd         w=1u    l=32u   b=0
xr_park77  npark76 npark77 VSS             rppd         w=1u    l=32u   b=0
xr_park78  npark77 npark78 VSS             rppd         w=1u    l=11.2u b=0
xr_park79  npark78 npark79 VSS             rppd         w=1u    l=32u   b=0
xr_park80  npark79 npark80 VSS             rppd         w=1u    l=32u   b=0
xr_park81  npark80 npark81 VSS             rppd         w=1u    l=32u   b=0
xr_park82  npark81 npark82 VSS             rppd         w=1u    l=32u   b=0
xr_park83  npark82 npark83 VSS             rppd         w=1u    l=32u   b=0
xr_park84  npark83 npark84 VSS             rppd         w=1u    l=32u   b=0
xr_park85  npark84 npark85 VSS             rppd         w=1u    l=32u   b=0
xr_park86  npark85 npark86 VSS             rppd         w=1u    l=32u   b=0
xr_park87  npark86 npark87 VSS             rppd         w=1u    l=32u   b=0
xr_park88  npark87 npark88 VSS             rppd         w=1u    l=32u   b=0
xr_park89  npark88 npark89 VSS             rppd         w=1u    l=32u   b=0
xr_park90  npark89 npark90 VSS             rppd         w=1u    l=32u   b=0
xr_park91  npark90 npark91 VSS             rppd         w=1u    l=32u   b=0
xr_park92  npark91 npark92 VSS             rppd         w=1u    l=32u   b=0
xr_park93  npark92 npark93 VSS             rppd         w=1u    l=32u   b=0
xr_park94  npark93 npark94 VSS             rppd         w=1u    l=32u   b=0
xr_park95  npark94 npark95 VSS             rppd         w=1u    l=32u   b=0
xr_park96  npark95 npark96 VSS             rppd         w=1u    l=32u   b=0
xr_park97  npark96 npark97 VSS             rppd         w=1u    l=32u   b=0
xr_park98  npark97 npark98 VSS             rppd         w=1u    l=32u   b=0
xr_park99  npark98 npark99 VSS             rppd         w=1u    l=32u   b=0
xr_park100 npark99 npark100 VSS             rppd         w=1u    l=32u   b=0
xr_park101 npark100 npark101 VSS             rppd         w=1u    l=32u   b=0
xr_park102 npark101 npark102 VSS             rppd         w=1u    l=32u   b=0
xr_park103 npark102 npark103 VSS             rppd         w=1u    l=32u   b=0
xr_park104 npark103 npark104 VSS             rppd         w=1u    l=11.2u b=0
xr_park105 npark104 VSS     VSS             rppd         w=1u    l=32u   b=0

* ------------------------------------------------------------------------------
* ATEST pull-down
* ------------------------------------------------------------------------------
* NOR of the four selects, on while every path is closed
xmp_nor0   nnor1   SEL0    VLS     VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_nor1   nnor2   SEL1    nnor1   VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_nor2   nnor3   SEL2    nnor2   VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_nor3   npd     SEL3    nnor3   VLS     sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_nor0   npd     SEL0    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_nor1   npd     SEL1    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_nor2   npd     SEL2    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_nor3   npd     SEL3    VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* Long on purpose. A few hundred kOhm against the tester capacitance means
* that a gap between two selects barely moves ATEST.
xmn_pd     ATEST   npd     VSS     VSS     sg13_hv_nmos w=0.5u  l=10u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* wire loads
xw_atest   ATEST   VSS                     cparasitic   c=50f
xw_ntap    ntap    VSS                     cparasitic   c=5f
xw_npd     npd     VSS                     cparasitic   c=2f
xw_nnor1   nnor1   VSS                     cparasitic   c=1f
xw_nnor2   nnor2   VSS                     cparasitic   c=1f
xw_nnor3   nnor3   VSS                     cparasitic   c=1f
xw_nclamp  nclamp  VSS                     cparasitic   c=1f
.ends tm_mux
