* ------------------------------------------------------------------------------
* supply_events.inc    supply ramps and dips of the supply and devices benches
* ------------------------------------------------------------------------------
* Both sequences start with a 10 us ramp from 0 and hold each level for
* 300 us. Sequence 1 dips to 0.6 V for 1 ms and to 0.3 V for 50 us. Sequence 2
* dips to 0.9 V for 200 us, then switches off for 100 us and ramps back in 1 ms.
.param first_level = {sequence == 1 ? 0.6  : 0.9}
.param first_time  = {sequence == 1 ? 1m   : 200u}
.param second_level = {sequence == 1 ? 0.3 : 0}
.param second_time  = {sequence == 1 ? 50u : 100u}
.param second_ramp  = {sequence == 1 ? 1u  : 1m}
.param t3  = {300u + 1u}
.param t4  = {t3 + first_time}
.param t5  = {t4 + 1u}
.param t6  = {t5 + 300u}
.param t7  = {t6 + 1u}
.param t8  = {t7 + second_time}
.param t9  = {t8 + second_ramp}
.param t10 = {t9 + 300u}

vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd} 300u {vdd} {t3} {first_level} {t4} {first_level}
+                              {t5} {vdd} {t6} {vdd} {t7} {second_level} {t8} {second_level}
+                              {t9} {vdd} {t10} {vdd})
rsupply supply vin 0.1

* run length for the control section
vstop stop 0 dc {t10}
