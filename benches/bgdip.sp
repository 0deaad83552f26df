klareg bgdip bench: bandgap restart after supply dips
* ------------------------------------------------------------------------------
* bgdip.sp    slow ramp, then dips to 0.6, 0.3 and 0.9 V
* ------------------------------------------------------------------------------
.include ../netlist/bandgap.spice
.param vdd=3.3

* ------------------------------------------------------------------------------
* Supply and bandgap
* ------------------------------------------------------------------------------
* 1 ms ramp, then dips to 0.6 V (200 us), 0.3 V (50 us) and 0.9 V (200 us),
* each followed by 200 us at vdd, all edges 1 us
vsupply supply 0 dc {vdd} pwl(0 0 1m {vdd} 1.2m {vdd} 1.201m 0.6 1.401m 0.6 1.402m {vdd}
+                              1.602m {vdd} 1.603m 0.3 1.653m 0.3 1.654m {vdd}
+                              1.854m {vdd} 1.855m 0.9 2.055m 0.9 2.056m {vdd} 2.256m {vdd})
rsupply supply vin 0.1

xdut vin 0 vref iea ibt ipark bandgap

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ldo_ea input diode for IEA
xea_in   iea  iea  0   0   sg13_hv_nmos w=4u  l=10u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* IBT shunted to VSS by tm_mux in normal mode
rbt      ibt  0    1k

* IPARK into the 4 x R3 copy of tm_mux
.subckt r3_copy a b vss
xu01 a   n01 vss rppd w=0.5u l=16u b=0
xu02 n01 n02 vss rppd w=0.5u l=16u b=0
xu03 n02 n03 vss rppd w=0.5u l=16u b=0
xu04 n03 n04 vss rppd w=0.5u l=16u b=0
xu05 n04 n05 vss rppd w=0.5u l=16u b=0
xu06 n05 n06 vss rppd w=0.5u l=16u b=0
xu07 n06 n07 vss rppd w=0.5u l=16u b=0
xu08 n07 n08 vss rppd w=0.5u l=16u b=0
xu09 n08 n09 vss rppd w=0.5u l=16u b=0
xu10 n09 n10 vss rppd w=0.5u l=16u b=0
xu11 n10 n11 vss rppd w=0.5u l=16u b=0
xu12 n11 n12 vss rppd w=0.5u l=16u b=0
xu13 n12 n13 vss rppd w=0.5u l=16u b=0
xu14 n13 n14 vss rppd w=0.5u l=16u b=0
xu15 n14 n15 vss rppd w=0.5u l=16u b=0
xu16 n15 n16 vss rppd w=0.5u l=16u b=0
xu17 n16 n17 vss rppd w=0.5u l=16u b=0
xu18 n17 n18 vss rppd w=0.5u l=16u b=0
xu19 n18 n19 vss rppd w=0.5u l=16u b=0
xu20 n19 n20 vss rppd w=0.5u l=16u b=0
xu21 n20 n21 vss rppd w=0.5u l=16u b=0
xu22 n21 n22 vss rppd w=0.5u l=16u b=0
xu23 n22 n23 vss rppd w=0.5u l=16u b=0
xu24 n23 b   vss rppd w=0.5u l=16u b=0
.ends r3_copy
xpark1   ipark park1 0  r3_copy
xpark2   park1 park2 0  r3_copy
xpark3   park2 park3 0  r3_copy
xpark4   park3 0     0  r3_copy

* VREF wire and the ldo_ea input gate, its channel near VIN
xwire    vref 0 cparasitic c=60f
xea_gate vin  vref vin vin sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vref) @n.xdut.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids] @n.xdut.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]

* working point, with the core leg current printed to catch a wrong state
op
let vref_op = v(vref)
let ibg = 4 * @n.xdut.xopen.xcore.xmp_vref1.nsg13_hv_pmos[ids]
echo "vref_op = $&vref_op"
echo "ibg = $&ibg"
wrdata bgdip_op.data vref_op

* From all nodes at 0. The 20 ns step limit is needed because with larger
* steps the npn13G2 array stops with 'timestep too small' near zero current.
tran 1u 2.256m 0 20n uic
let vin = v(vin)
let vref = v(vref)
let istart = @n.xdut.xopen.xstart.xmn_inject.nsg13_hv_nmos[ids]
wrdata bgdip.data vin vref istart
.endc
.end
