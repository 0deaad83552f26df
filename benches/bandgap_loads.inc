* ------------------------------------------------------------------------------
* bandgap_loads.inc    loads of the bandgap in the bandgap benches
* ------------------------------------------------------------------------------

* One R3 of bg_core, 25 rppd units and the trim segment
.subckt bench_r3 a b VSS
xu01       a     n01   VSS   rppd w=1u l=32u b=0
xu02       n01   n02   VSS   rppd w=1u l=32u b=0
xu03       n02   n03   VSS   rppd w=1u l=32u b=0
xu04       n03   n04   VSS   rppd w=1u l=32u b=0
xu05       n04   n05   VSS   rppd w=1u l=32u b=0
xu06       n05   n06   VSS   rppd w=1u l=32u b=0
xu07       n06   n07   VSS   rppd w=1u l=32u b=0
xu08       n07   n08   VSS   rppd w=1u l=32u b=0
xu09       n08   n09   VSS   rppd w=1u l=32u b=0
xu10       n09   n10   VSS   rppd w=1u l=32u b=0
xu11       n10   n11   VSS   rppd w=1u l=32u b=0
xu12       n11   n12   VSS   rppd w=1u l=32u b=0
xu13       n12   n13   VSS   rppd w=1u l=32u b=0
xu14       n13   n14   VSS   rppd w=1u l=32u b=0
xu15       n14   n15   VSS   rppd w=1u l=32u b=0
xu16       n15   n16   VSS   rppd w=1u l=32u b=0
xu17       n16   n17   VSS   rppd w=1u l=32u b=0
xu18       n17   n18   VSS   rppd w=1u l=32u b=0
xu19       n18   n19   VSS   rppd w=1u l=32u b=0
xu20       n19   n20   VSS   rppd w=1u l=32u b=0
xu21       n20   n21   VSS   rppd w=1u l=32u b=0
xu22       n21   n22   VSS   rppd w=1u l=32u b=0
xu23       n22   n23   VSS   rppd w=1u l=32u b=0
xu24       n23   n24   VSS   rppd w=1u l=32u b=0
xu25       n24   n25   VSS   rppd w=1u l=32u b=0
xtrim      n25   b     VSS   rppd w=1u l=11.2u b=0
.ends bench_r3

.subckt bandgap_loads VIN VSS VREF IEA IBT IPARK

* ldo_ea input diode for IEA
xea_in   IEA   IEA   VSS   VSS  sg13_hv_nmos w=4u   l=10u as=1.36p ad=1.36p ps=8.68u   pd=8.68u

* IBT shunted to VSS by tm_mux in normal mode
rbt      IBT   VSS   1k

* IPARK into the 4 x R3 copy of tm_mux
xpark1   IPARK park1 VSS  bench_r3
xpark2   park1 park2 VSS  bench_r3
xpark3   park2 park3 VSS  bench_r3
xpark4   park3 VSS   VSS  bench_r3

* VREF wire and the ldo_ea input gate, whose channel is tied to VIN because
* only its gate capacitance loads VREF here
xwire    VREF  VSS   cparasitic c=60f
xea_gate VIN   VREF  VIN   VIN  sg13_hv_pmos w=160u l=1u ng=2 as=54.4p ad=30.4p ps=321.36u pd=160.76u
.ends bandgap_loads
