* ------------------------------------------------------------------------------
* bg_core.spice    Banba bandgap core, npn array and mirror legs
* ------------------------------------------------------------------------------
.subckt bg_core VIN VSS PG NA NB VREF IAMP IEA IBT IPARK NT

* ------------------------------------------------------------------------------
* Mirror legs
* ------------------------------------------------------------------------------
* One unit carries a quarter of a core leg, about 0.75 uA. The 8u/20u unit has
* four times the area of the first cut for matching, and its long channel keeps
* the legs matched while their drains sit 0.6 to 0.95 V above VSS.

* core legs
xmp_na1      NA     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_na2      NA     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_na3      NA     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_na4      NA     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_nb1      NB     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_nb2      NB     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_nb3      NB     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_nb4      NB     PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_vref1    VREF   PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_vref2    VREF   PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_vref3    VREF   PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_vref4    VREF   PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* amplifier tail bias
* The amplifier tail is biased from PG, and with an equal current density in
* its load that common-mode loop has a gain of one. The source string keeps
* it below one, so the collapsed state (PG low, pair in triode) cannot hold.
xmp_amp1     IAMP   PG   amp_s VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_amp2     IAMP   PG   amp_s VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_amp3     IAMP   PG   amp_s VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrs_01       VIN      rs_01    VSS  rppd w=1u l=32u b=0
xrs_02       rs_01    rs_02    VSS  rppd w=1u l=32u b=0
xrs_03       rs_02    rs_03    VSS  rppd w=1u l=32u b=0
xrs_04       rs_03    amp_s    VSS  rppd w=1u l=32u b=0

* error amplifier bias, turned round in ldo_ea
xmp_ea1      IEA    PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_ea2      IEA    PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* test current
xmp_bt1      IBT    PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_bt2      IBT    PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* park current into the 4 x R3 copy in tm_mux
xmp_park1    IPARK  PG   VIN   VIN  sg13_hv_pmos w=8u  l=20u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Resistors
* ------------------------------------------------------------------------------
* Every resistor is a series string of one rppd unit (w=1u l=32u, about
* 8.3 kOhm), so the ratios are unit counts: R1 5, R2 44, R3 25, RE 5.
* A shorter segment of the same width ends R3 and centres VREF.

* R1, sets the PTAT current
xr1_01       NB       r1_01    VSS  rppd w=1u l=32u b=0
xr1_02       r1_01    r1_02    VSS  rppd w=1u l=32u b=0
xr1_03       r1_02    r1_03    VSS  rppd w=1u l=32u b=0
xr1_04       r1_03    r1_04    VSS  rppd w=1u l=32u b=0
xr1_05       r1_04    NQ2      VSS  rppd w=1u l=32u b=0

* R2 pair, CTAT current from VBE1 to the emitter node
xr2a_01      NA       r2a_01   VSS  rppd w=1u l=32u b=0
xr2a_02      r2a_01   r2a_02   VSS  rppd w=1u l=32u b=0
xr2a_03      r2a_02   r2a_03   VSS  rppd w=1u l=32u b=0
xr2a_04      r2a_03   r2a_04   VSS  rppd w=1u l=32u b=0
xr2a_05      r2a_04   r2a_05   VSS  rppd w=1u l=32u b=0
xr2a_06      r2a_05   r2a_06   VSS  rppd w=1u l=32u b=0
xr2a_07      r2a_06   r2a_07   VSS  rppd w=1u l=32u b=0
xr2a_08      r2a_07   r2a_08   VSS  rppd w=1u l=32u b=0
xr2a_09      r2a_08   r2a_09   VSS  rppd w=1u l=32u b=0
xr2a_10      r2a_09   r2a_10   VSS  rppd w=1u l=32u b=0
xr2a_11      r2a_10   r2a_11   VSS  rppd w=1u l=32u b=0
xr2a_12      r2a_11   r2a_12   VSS  rppd w=1u l=32u b=0
xr2a_13      r2a_12   r2a_13   VSS  rppd w=1u l=32u b=0
xr2a_14      r2a_13   r2a_14   VSS  rppd w=1u l=32u b=0
xr2a_15      r2a_14   r2a_15   VSS  rppd w=1u l=32u b=0
xr2a_16      r2a_15   r2a_16   VSS  rppd w=1u l=32u b=0
xr2a_17      r2a_16   r2a_17   VSS  rppd w=1u l=32u b=0
xr2a_18      r2a_17   r2a_18   VSS  rppd w=1u l=32u b=0
xr2a_19      r2a_18   r2a_19   VSS  rppd w=1u l=32u b=0
xr2a_20      r2a_19   r2a_20   VSS  rppd w=1u l=32u b=0
xr2a_21      r2a_20   r2a_21   VSS  rppd w=1u l=32u b=0
xr2a_22      r2a_21   r2a_22   VSS  rppd w=1u l=32u b=0
xr2a_23      r2a_22   r2a_23   VSS  rppd w=1u l=32u b=0
xr2a_24      r2a_23   r2a_24   VSS  rppd w=1u l=32u b=0
xr2a_25      r2a_24   r2a_25   VSS  rppd w=1u l=32u b=0
xr2a_26      r2a_25   r2a_26   VSS  rppd w=1u l=32u b=0
xr2a_27      r2a_26   r2a_27   VSS  rppd w=1u l=32u b=0
xr2a_28      r2a_27   r2a_28   VSS  rppd w=1u l=32u b=0
xr2a_29      r2a_28   r2a_29   VSS  rppd w=1u l=32u b=0
xr2a_30      r2a_29   r2a_30   VSS  rppd w=1u l=32u b=0
xr2a_31      r2a_30   r2a_31   VSS  rppd w=1u l=32u b=0
xr2a_32      r2a_31   r2a_32   VSS  rppd w=1u l=32u b=0
xr2a_33      r2a_32   r2a_33   VSS  rppd w=1u l=32u b=0
xr2a_34      r2a_33   r2a_34   VSS  rppd w=1u l=32u b=0
xr2a_35      r2a_34   r2a_35   VSS  rppd w=1u l=32u b=0
xr2a_36      r2a_35   r2a_36   VSS  rppd w=1u l=32u b=0
xr2a_37      r2a_36   r2a_37   VSS  rppd w=1u l=32u b=0
xr2a_38      r2a_37   r2a_38   VSS  rppd w=1u l=32u b=0
xr2a_39      r2a_38   r2a_39   VSS  rppd w=1u l=32u b=0
xr2a_40      r2a_39   r2a_40   VSS  rppd w=1u l=32u b=0
xr2a_41      r2a_40   r2a_41   VSS  rppd w=1u l=32u b=0
xr2a_42      r2a_41   r2a_42   VSS  rppd w=1u l=32u b=0
xr2a_43      r2a_42   r2a_43   VSS  rppd w=1u l=32u b=0
xr2a_44      r2a_43   E        VSS  rppd w=1u l=32u b=0
xr2b_01      NB       r2b_01   VSS  rppd w=1u l=32u b=0
xr2b_02      r2b_01   r2b_02   VSS  rppd w=1u l=32u b=0
xr2b_03      r2b_02   r2b_03   VSS  rppd w=1u l=32u b=0
xr2b_04      r2b_03   r2b_04   VSS  rppd w=1u l=32u b=0
xr2b_05      r2b_04   r2b_05   VSS  rppd w=1u l=32u b=0
xr2b_06      r2b_05   r2b_06   VSS  rppd w=1u l=32u b=0
xr2b_07      r2b_06   r2b_07   VSS  rppd w=1u l=32u b=0
xr2b_08      r2b_07   r2b_08   VSS  rppd w=1u l=32u b=0
xr2b_09      r2b_08   r2b_09   VSS  rppd w=1u l=32u b=0
xr2b_10      r2b_09   r2b_10   VSS  rppd w=1u l=32u b=0
xr2b_11      r2b_10   r2b_11   VSS  rppd w=1u l=32u b=0
xr2b_12      r2b_11   r2b_12   VSS  rppd w=1u l=32u b=0
xr2b_13      r2b_12   r2b_13   VSS  rppd w=1u l=32u b=0
xr2b_14      r2b_13   r2b_14   VSS  rppd w=1u l=32u b=0
xr2b_15      r2b_14   r2b_15   VSS  rppd w=1u l=32u b=0
xr2b_16      r2b_15   r2b_16   VSS  rppd w=1u l=32u b=0
xr2b_17      r2b_16   r2b_17   VSS  rppd w=1u l=32u b=0
xr2b_18      r2b_17   r2b_18   VSS  rppd w=1u l=32u b=0
xr2b_19      r2b_18   r2b_19   VSS  rppd w=1u l=32u b=0
xr2b_20      r2b_19   r2b_20   VSS  rppd w=1u l=32u b=0
xr2b_21      r2b_20   r2b_21   VSS  rppd w=1u l=32u b=0
xr2b_22      r2b_21   r2b_22   VSS  rppd w=1u l=32u b=0
xr2b_23      r2b_22   r2b_23   VSS  rppd w=1u l=32u b=0
xr2b_24      r2b_23   r2b_24   VSS  rppd w=1u l=32u b=0
xr2b_25      r2b_24   r2b_25   VSS  rppd w=1u l=32u b=0
xr2b_26      r2b_25   r2b_26   VSS  rppd w=1u l=32u b=0
xr2b_27      r2b_26   r2b_27   VSS  rppd w=1u l=32u b=0
xr2b_28      r2b_27   r2b_28   VSS  rppd w=1u l=32u b=0
xr2b_29      r2b_28   r2b_29   VSS  rppd w=1u l=32u b=0
xr2b_30      r2b_29   r2b_30   VSS  rppd w=1u l=32u b=0
xr2b_31      r2b_30   r2b_31   VSS  rppd w=1u l=32u b=0
xr2b_32      r2b_31   r2b_32   VSS  rppd w=1u l=32u b=0
xr2b_33      r2b_32   r2b_33   VSS  rppd w=1u l=32u b=0
xr2b_34      r2b_33   r2b_34   VSS  rppd w=1u l=32u b=0
xr2b_35      r2b_34   r2b_35   VSS  rppd w=1u l=32u b=0
xr2b_36      r2b_35   r2b_36   VSS  rppd w=1u l=32u b=0
xr2b_37      r2b_36   r2b_37   VSS  rppd w=1u l=32u b=0
xr2b_38      r2b_37   r2b_38   VSS  rppd w=1u l=32u b=0
xr2b_39      r2b_38   r2b_39   VSS  rppd w=1u l=32u b=0
xr2b_40      r2b_39   r2b_40   VSS  rppd w=1u l=32u b=0
xr2b_41      r2b_40   r2b_41   VSS  rppd w=1u l=32u b=0
xr2b_42      r2b_41   r2b_42   VSS  rppd w=1u l=32u b=0
xr2b_43      r2b_42   r2b_43   VSS  rppd w=1u l=32u b=0
xr2b_44      r2b_43   E        VSS  rppd w=1u l=32u b=0

* R3, VREF
xr3_01       VREF     r3_01    VSS  rppd w=1u l=32u b=0
xr3_02       r3_01    r3_02    VSS  rppd w=1u l=32u b=0
xr3_03       r3_02    r3_03    VSS  rppd w=1u l=32u b=0
xr3_04       r3_03    r3_04    VSS  rppd w=1u l=32u b=0
xr3_05       r3_04    r3_05    VSS  rppd w=1u l=32u b=0
xr3_06       r3_05    r3_06    VSS  rppd w=1u l=32u b=0
xr3_07       r3_06    r3_07    VSS  rppd w=1u l=32u b=0
xr3_08       r3_07    r3_08    VSS  rppd w=1u l=32u b=0
xr3_09       r3_08    r3_09    VSS  rppd w=1u l=32u b=0
xr3_10       r3_09    r3_10    VSS  rppd w=1u l=32u b=0
xr3_11       r3_10    r3_11    VSS  rppd w=1u l=32u b=0
xr3_12       r3_11    r3_12    VSS  rppd w=1u l=32u b=0
xr3_13       r3_12    r3_13    VSS  rppd w=1u l=32u b=0
xr3_14       r3_13    r3_14    VSS  rppd w=1u l=32u b=0
xr3_15       r3_14    r3_15    VSS  rppd w=1u l=32u b=0
xr3_16       r3_15    r3_16    VSS  rppd w=1u l=32u b=0
xr3_17       r3_16    r3_17    VSS  rppd w=1u l=32u b=0
xr3_18       r3_17    r3_18    VSS  rppd w=1u l=32u b=0
xr3_19       r3_18    r3_19    VSS  rppd w=1u l=32u b=0
xr3_20       r3_19    r3_20    VSS  rppd w=1u l=32u b=0
xr3_21       r3_20    r3_21    VSS  rppd w=1u l=32u b=0
xr3_22       r3_21    r3_22    VSS  rppd w=1u l=32u b=0
xr3_23       r3_22    r3_23    VSS  rppd w=1u l=32u b=0
xr3_24       r3_23    r3_24    VSS  rppd w=1u l=32u b=0
xr3_25       r3_24    r3_25    VSS  rppd w=1u l=32u b=0
xr3_trim     r3_25    VSS      VSS  rppd w=1u l=11.2u b=0

* RE lifts both amplifier inputs by about 0.25 V for the weak-inversion pair.
* NT, one unit below E, is the emitter of the start-up sense transistors.
xre_01       E        NT       VSS  rppd w=1u l=32u b=0
xre_02       NT       re_02    VSS  rppd w=1u l=32u b=0
xre_03       re_02    re_03    VSS  rppd w=1u l=32u b=0
xre_04       re_03    re_04    VSS  rppd w=1u l=32u b=0
xre_05       re_04    VSS      VSS  rppd w=1u l=32u b=0

* ------------------------------------------------------------------------------
* npn array
* ------------------------------------------------------------------------------
* The lines between the markers are typed out by bg_array.tcl (24 x 30 array,
* 80 Q1 at NA and 640 Q2 at NQ2 on a common centroid). Edit the script, not
* the lines.
* npn array begin
* row 00
xq2_r00c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r00c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 01
xq2_r01c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c01     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c05     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c09     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c13     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c17     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c21     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c25     NA   NA   E    VSS  npn13G2 selft=0
xq2_r01c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r01c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r01c29     NA   NA   E    VSS  npn13G2 selft=0
* row 02
xq2_r02c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r02c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 03
xq1_r03c00     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c04     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c08     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c12     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c16     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c20     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c24     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r03c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r03c28     NA   NA   E    VSS  npn13G2 selft=0
xq2_r03c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 04
xq2_r04c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r04c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 05
xq2_r05c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c01     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c05     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c09     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c13     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c17     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c21     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c25     NA   NA   E    VSS  npn13G2 selft=0
xq2_r05c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r05c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r05c29     NA   NA   E    VSS  npn13G2 selft=0
* row 06
xq2_r06c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r06c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 07
xq2_r07c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r07c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 08
xq1_r08c00     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c04     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c08     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c12     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c16     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c20     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c24     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r08c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r08c28     NA   NA   E    VSS  npn13G2 selft=0
xq2_r08c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 09
xq2_r09c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r09c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 10
xq2_r10c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c01     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c05     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c09     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c13     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c17     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c21     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c25     NA   NA   E    VSS  npn13G2 selft=0
xq2_r10c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r10c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r10c29     NA   NA   E    VSS  npn13G2 selft=0
* row 11
xq2_r11c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r11c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 12
xq2_r12c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r12c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 13
xq1_r13c00     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c04     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c08     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c12     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c16     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c20     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c24     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r13c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r13c28     NA   NA   E    VSS  npn13G2 selft=0
xq2_r13c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 14
xq2_r14c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r14c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 15
xq2_r15c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c01     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c05     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c09     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c13     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c17     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c21     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c25     NA   NA   E    VSS  npn13G2 selft=0
xq2_r15c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r15c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r15c29     NA   NA   E    VSS  npn13G2 selft=0
* row 16
xq2_r16c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r16c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 17
xq2_r17c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r17c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 18
xq1_r18c00     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c04     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c08     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c12     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c16     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c20     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c24     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r18c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r18c28     NA   NA   E    VSS  npn13G2 selft=0
xq2_r18c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 19
xq2_r19c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r19c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 20
xq2_r20c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c01     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c05     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c09     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c13     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c17     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c21     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c25     NA   NA   E    VSS  npn13G2 selft=0
xq2_r20c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r20c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r20c29     NA   NA   E    VSS  npn13G2 selft=0
* row 21
xq2_r21c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r21c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 22
xq1_r22c00     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c04     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c08     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c12     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c16     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c20     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c24     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r22c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq1_r22c28     NA   NA   E    VSS  npn13G2 selft=0
xq2_r22c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* row 23
xq2_r23c00     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c01     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c02     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c03     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c04     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c05     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c06     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c07     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c08     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c09     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c10     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c11     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c12     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c13     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c14     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c15     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c16     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c17     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c18     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c19     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c20     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c21     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c22     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c23     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c24     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c25     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c26     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c27     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c28     NQ2  NQ2  E    VSS  npn13G2 selft=0
xq2_r23c29     NQ2  NQ2  E    VSS  npn13G2 selft=0
* npn array end

.ends bg_core
