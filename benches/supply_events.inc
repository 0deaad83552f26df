* ------------------------------------------------------------------------------
* supply_events.inc    supply ramps and dips of the supply bench
* ------------------------------------------------------------------------------
* A 10 us ramp from 0, then dips to 0.6 V for 1 ms, to 0.3 V for 50 us and to
* 0.9 V for 200 us, with 1 us edges, each level held for 300 us
.param t3  = {300u + 1u}
.param t4  = {t3 + 1m}
.param t5  = {t4 + 1u}
.param t6  = {t5 + 300u}
.param t7  = {t6 + 1u}
.param t8  = {t7 + 50u}
.param t9  = {t8 + 1u}
.param t10 = {t9 + 300u}
.param t11 = {t10 + 1u}
.param t12 = {t11 + 200u}
.param t13 = {t12 + 1u}
.param t14 = {t13 + 300u}

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} 300u {vdd} {t3} 0.6 {t4} 0.6 {t5} {vdd} {t6} {vdd}
+                              {t7} 0.3 {t8} 0.3 {t9} {vdd} {t10} {vdd}
+                              {t11} 0.9 {t12} 0.9 {t13} {vdd} {t14} {vdd})
rsupply supply vin 0.1

* run length for the control section
vstop stop 0 dc {t14}
