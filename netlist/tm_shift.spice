* ------------------------------------------------------------------------------
* tm_shift.spice    VDDC to VLS level shifter with clear
* ------------------------------------------------------------------------------
.subckt tm_shift VLS VDDC VSS CLR IN OUT OUTB

* The set drive is gated by CLR on the VDDC side, so no inverter on VLS
* sees the slow CLR edge.

* input complement
xmp_inb    inb     IN      VDDC    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_inb    inb     IN      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* set = IN and not CLR
xmp_set1   nset    CLR     VDDC    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp_set2   set     inb     nset    VDDC    sg13_hv_pmos w=1u    l=0.5u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmn_set1   set     inb     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmn_set2   set     CLR     VSS     VSS     sg13_hv_nmos w=0.5u  l=0.6u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* set side, wide for VGS of 1.08 V against the pull-up at ss and -40 C
xmn_set    OUTB    set     VSS     VSS     sg13_hv_nmos w=10u   l=0.6u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u

* reset side and clear
xmn_rst    OUT     inb     VSS     VSS     sg13_hv_nmos w=10u   l=0.6u  as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xmn_frc    OUT     CLR     VSS     VSS     sg13_hv_nmos w=2u    l=0.6u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* cross-coupled pull-ups, weak against the NMOS
xmp_out    OUT     OUTB    VLS     VLS     sg13_hv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xmp_outb   OUTB    OUT     VLS     VLS     sg13_hv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* wire loads. The latch's inner nodes take 10 fF, more than their wiring
* alone, as in the VDDC detector of tm_domain.
xw_out     OUT     VSS                     cparasitic   c=5f
xw_outb    OUTB    VSS                     cparasitic   c=5f
xw_set     set     VSS                     cparasitic   c=10f
xw_inb     inb     VSS                     cparasitic   c=10f
xw_nset    nset    VSS                     cparasitic   c=10f
.ends tm_shift
