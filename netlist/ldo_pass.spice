* ------------------------------------------------------------------------------
* ldo_pass.spice    pass device, feedback divider and output capacitor
* ------------------------------------------------------------------------------
.subckt ldo_pass VIN VSS PG VOUT FB TAP

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* 25 units of 100 um, 500 times the driver diode, for 10 mA at VSD 0.25 V
* with the gate at 0.2 V at the slow corner (19 mA there at -40 and 85 C)
xmp_p1   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p2   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p3   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p4   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p5   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p6   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p7   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p8   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p9   VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p10  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p11  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p12  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p13  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p14  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p15  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p16  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p17  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p18  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p19  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p20  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p21  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p22  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p23  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p24  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u
xmp_p25  VOUT  PG    VIN  VIN  sg13_hv_pmos w=100u l=0.5u as=34p ad=34p ps=200.68u pd=200.68u

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------
* Eight equal 30 kOhm units, four above FB and four below, hold the ratio
* at two whatever the sheet resistance.
xr_div0  VOUT  ndiv1 VSS  rppd w=1u l=117u
xr_div1  ndiv1 ndiv2 VSS  rppd w=1u l=117u
xr_div2  ndiv2 ndiv3 VSS  rppd w=1u l=117u
xr_div3  ndiv3 FB    VSS  rppd w=1u l=117u
xr_div4  FB    ndiv5 VSS  rppd w=1u l=117u
xr_div5  ndiv5 ndiv6 VSS  rppd w=1u l=117u
xr_div6  ndiv6 ndiv7 VSS  rppd w=1u l=117u
xr_div7  ndiv7 VSS   VSS  rppd w=1u l=117u

* A short rppd link brings the tap out on its own port, because a subcircuit
* cannot join two of its ports without a device.
xr_tap   FB    TAP   VSS  rppd w=1u l=0.5u

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------
* 200 pF in 20 plates of 10 pF
xc_out1   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out2   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out3   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out4   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out5   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out6   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out7   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out8   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out9   VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out10  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out11  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out12  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out13  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out14  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out15  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out16  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out17  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out18  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out19  VOUT  VSS  cap_cmim w=80u l=83.4u
xc_out20  VOUT  VSS  cap_cmim w=80u l=83.4u

* wire loads
xw_pg    PG    VSS  cparasitic c=100f
xw_vout  VOUT  VSS  cparasitic c=200f
xw_fb    FB    VSS  cparasitic c=10f
.ends ldo_pass
