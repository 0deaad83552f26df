* Typed out by benches/test_pattern.tcl: do not edit.
* park  select 0, applied at    3.450 us, read at  103.450 us
* vref  select 1, applied at  105.900 us, read at  135.900 us
* tap   select 2, applied at  138.350 us, read at  168.350 us
* bias  select 3, applied at  170.800 us, read at  180.800 us
.csparam stop=0.0001808
vtck tck_drive 0 pwl(
+ 0 0 1.05e-06 0 1.055e-06 {vcore} 1.1e-06 {vcore}
+ 1.105e-06 0 1.15e-06 0 1.155e-06 {vcore} 1.2e-06 {vcore}
+ 1.205e-06 0 1.25e-06 0 1.255e-06 {vcore} 1.3e-06 {vcore}
+ 1.305e-06 0 1.35e-06 0 1.355e-06 {vcore} 1.4e-06 {vcore}
+ 1.405e-06 0 1.45e-06 0 1.455e-06 {vcore} 1.5e-06 {vcore}
+ 1.505e-06 0 1.55e-06 0 1.555e-06 {vcore} 1.6e-06 {vcore}
+ 1.605e-06 0 1.65e-06 0 1.655e-06 {vcore} 1.7e-06 {vcore}
+ 1.705e-06 0 1.75e-06 0 1.755e-06 {vcore} 1.8e-06 {vcore}
+ 1.805e-06 0 1.85e-06 0 1.855e-06 {vcore} 1.9e-06 {vcore}
+ 1.905e-06 0 1.95e-06 0 1.955e-06 {vcore} 2e-06 {vcore}
+ 2.005e-06 0 2.05e-06 0 2.055e-06 {vcore} 2.1e-06 {vcore}
+ 2.105e-06 0 2.15e-06 0 2.155e-06 {vcore} 2.2e-06 {vcore}
+ 2.205e-06 0 2.25e-06 0 2.255e-06 {vcore} 2.3e-06 {vcore}
+ 2.305e-06 0 2.35e-06 0 2.355e-06 {vcore} 2.4e-06 {vcore}
+ 2.405e-06 0 2.45e-06 0 2.455e-06 {vcore} 2.5e-06 {vcore}
+ 2.505e-06 0 2.55e-06 0 2.555e-06 {vcore} 2.6e-06 {vcore}
+ 2.605e-06 0 2.65e-06 0 2.655e-06 {vcore} 2.7e-06 {vcore}
+ 2.705e-06 0 2.75e-06 0 2.755e-06 {vcore} 2.8e-06 {vcore}
+ 2.805e-06 0 2.85e-06 0 2.855e-06 {vcore} 2.9e-06 {vcore}
+ 2.905e-06 0 2.95e-06 0 2.955e-06 {vcore} 3e-06 {vcore}
+ 3.005e-06 0 3.05e-06 0 3.055e-06 {vcore} 3.1e-06 {vcore}
+ 3.105e-06 0 3.15e-06 0 3.155e-06 {vcore} 3.2e-06 {vcore}
+ 3.205e-06 0 3.25e-06 0 3.255e-06 {vcore} 3.3e-06 {vcore}
+ 3.305e-06 0 3.35e-06 0 3.355e-06 {vcore} 3.4e-06 {vcore}
+ 3.405e-06 0 3.45e-06 0 3.455e-06 {vcore} 3.5e-06 {vcore}
+ 3.505e-06 0 0.0001035 0 0.000103505 {vcore} 0.00010355 {vcore}
+ 0.000103555 0 0.0001036 0 0.000103605 {vcore} 0.00010365 {vcore}
+ 0.000103655 0 0.0001037 0 0.000103705 {vcore} 0.00010375 {vcore}
+ 0.000103755 0 0.0001038 0 0.000103805 {vcore} 0.00010385 {vcore}
+ 0.000103855 0 0.0001039 0 0.000103905 {vcore} 0.00010395 {vcore}
+ 0.000103955 0 0.000104 0 0.000104005 {vcore} 0.00010405 {vcore}
+ 0.000104055 0 0.0001041 0 0.000104105 {vcore} 0.00010415 {vcore}
+ 0.000104155 0 0.0001042 0 0.000104205 {vcore} 0.00010425 {vcore}
+ 0.000104255 0 0.0001043 0 0.000104305 {vcore} 0.00010435 {vcore}
+ 0.000104355 0 0.0001044 0 0.000104405 {vcore} 0.00010445 {vcore}
+ 0.000104455 0 0.0001045 0 0.000104505 {vcore} 0.00010455 {vcore}
+ 0.000104555 0 0.0001046 0 0.000104605 {vcore} 0.00010465 {vcore}
+ 0.000104655 0 0.0001047 0 0.000104705 {vcore} 0.00010475 {vcore}
+ 0.000104755 0 0.0001048 0 0.000104805 {vcore} 0.00010485 {vcore}
+ 0.000104855 0 0.0001049 0 0.000104905 {vcore} 0.00010495 {vcore}
+ 0.000104955 0 0.000105 0 0.000105005 {vcore} 0.00010505 {vcore}
+ 0.000105055 0 0.0001051 0 0.000105105 {vcore} 0.00010515 {vcore}
+ 0.000105155 0 0.0001052 0 0.000105205 {vcore} 0.00010525 {vcore}
+ 0.000105255 0 0.0001053 0 0.000105305 {vcore} 0.00010535 {vcore}
+ 0.000105355 0 0.0001054 0 0.000105405 {vcore} 0.00010545 {vcore}
+ 0.000105455 0 0.0001055 0 0.000105505 {vcore} 0.00010555 {vcore}
+ 0.000105555 0 0.0001056 0 0.000105605 {vcore} 0.00010565 {vcore}
+ 0.000105655 0 0.0001057 0 0.000105705 {vcore} 0.00010575 {vcore}
+ 0.000105755 0 0.0001058 0 0.000105805 {vcore} 0.00010585 {vcore}
+ 0.000105855 0 0.0001059 0 0.000105905 {vcore} 0.00010595 {vcore}
+ 0.000105955 0 0.00013595 0 0.000135955 {vcore} 0.000136 {vcore}
+ 0.000136005 0 0.00013605 0 0.000136055 {vcore} 0.0001361 {vcore}
+ 0.000136105 0 0.00013615 0 0.000136155 {vcore} 0.0001362 {vcore}
+ 0.000136205 0 0.00013625 0 0.000136255 {vcore} 0.0001363 {vcore}
+ 0.000136305 0 0.00013635 0 0.000136355 {vcore} 0.0001364 {vcore}
+ 0.000136405 0 0.00013645 0 0.000136455 {vcore} 0.0001365 {vcore}
+ 0.000136505 0 0.00013655 0 0.000136555 {vcore} 0.0001366 {vcore}
+ 0.000136605 0 0.00013665 0 0.000136655 {vcore} 0.0001367 {vcore}
+ 0.000136705 0 0.00013675 0 0.000136755 {vcore} 0.0001368 {vcore}
+ 0.000136805 0 0.00013685 0 0.000136855 {vcore} 0.0001369 {vcore}
+ 0.000136905 0 0.00013695 0 0.000136955 {vcore} 0.000137 {vcore}
+ 0.000137005 0 0.00013705 0 0.000137055 {vcore} 0.0001371 {vcore}
+ 0.000137105 0 0.00013715 0 0.000137155 {vcore} 0.0001372 {vcore}
+ 0.000137205 0 0.00013725 0 0.000137255 {vcore} 0.0001373 {vcore}
+ 0.000137305 0 0.00013735 0 0.000137355 {vcore} 0.0001374 {vcore}
+ 0.000137405 0 0.00013745 0 0.000137455 {vcore} 0.0001375 {vcore}
+ 0.000137505 0 0.00013755 0 0.000137555 {vcore} 0.0001376 {vcore}
+ 0.000137605 0 0.00013765 0 0.000137655 {vcore} 0.0001377 {vcore}
+ 0.000137705 0 0.00013775 0 0.000137755 {vcore} 0.0001378 {vcore}
+ 0.000137805 0 0.00013785 0 0.000137855 {vcore} 0.0001379 {vcore}
+ 0.000137905 0 0.00013795 0 0.000137955 {vcore} 0.000138 {vcore}
+ 0.000138005 0 0.00013805 0 0.000138055 {vcore} 0.0001381 {vcore}
+ 0.000138105 0 0.00013815 0 0.000138155 {vcore} 0.0001382 {vcore}
+ 0.000138205 0 0.00013825 0 0.000138255 {vcore} 0.0001383 {vcore}
+ 0.000138305 0 0.00013835 0 0.000138355 {vcore} 0.0001384 {vcore}
+ 0.000138405 0 0.0001684 0 0.000168405 {vcore} 0.00016845 {vcore}
+ 0.000168455 0 0.0001685 0 0.000168505 {vcore} 0.00016855 {vcore}
+ 0.000168555 0 0.0001686 0 0.000168605 {vcore} 0.00016865 {vcore}
+ 0.000168655 0 0.0001687 0 0.000168705 {vcore} 0.00016875 {vcore}
+ 0.000168755 0 0.0001688 0 0.000168805 {vcore} 0.00016885 {vcore}
+ 0.000168855 0 0.0001689 0 0.000168905 {vcore} 0.00016895 {vcore}
+ 0.000168955 0 0.000169 0 0.000169005 {vcore} 0.00016905 {vcore}
+ 0.000169055 0 0.0001691 0 0.000169105 {vcore} 0.00016915 {vcore}
+ 0.000169155 0 0.0001692 0 0.000169205 {vcore} 0.00016925 {vcore}
+ 0.000169255 0 0.0001693 0 0.000169305 {vcore} 0.00016935 {vcore}
+ 0.000169355 0 0.0001694 0 0.000169405 {vcore} 0.00016945 {vcore}
+ 0.000169455 0 0.0001695 0 0.000169505 {vcore} 0.00016955 {vcore}
+ 0.000169555 0 0.0001696 0 0.000169605 {vcore} 0.00016965 {vcore}
+ 0.000169655 0 0.0001697 0 0.000169705 {vcore} 0.00016975 {vcore}
+ 0.000169755 0 0.0001698 0 0.000169805 {vcore} 0.00016985 {vcore}
+ 0.000169855 0 0.0001699 0 0.000169905 {vcore} 0.00016995 {vcore}
+ 0.000169955 0 0.00017 0 0.000170005 {vcore} 0.00017005 {vcore}
+ 0.000170055 0 0.0001701 0 0.000170105 {vcore} 0.00017015 {vcore}
+ 0.000170155 0 0.0001702 0 0.000170205 {vcore} 0.00017025 {vcore}
+ 0.000170255 0 0.0001703 0 0.000170305 {vcore} 0.00017035 {vcore}
+ 0.000170355 0 0.0001704 0 0.000170405 {vcore} 0.00017045 {vcore}
+ 0.000170455 0 0.0001705 0 0.000170505 {vcore} 0.00017055 {vcore}
+ 0.000170555 0 0.0001706 0 0.000170605 {vcore} 0.00017065 {vcore}
+ 0.000170655 0 0.0001707 0 0.000170705 {vcore} 0.00017075 {vcore}
+ 0.000170755 0 0.0001708 0 0.000170805 {vcore} 0.00017085 {vcore}
+ 0.000170855 0
+ )
vtdi tdi_drive 0 pwl(
+ 0 0 1.1e-06 0 1.105e-06 {vcore} 1.2e-06 {vcore}
+ 1.205e-06 0 1.3e-06 0 1.305e-06 {vcore} 1.5e-06 {vcore}
+ 1.505e-06 0 1.6e-06 0 1.605e-06 {vcore} 1.7e-06 {vcore}
+ 1.705e-06 0 1.8e-06 0 1.805e-06 {vcore} 2e-06 {vcore}
+ 2.005e-06 0 2.4e-06 0 2.405e-06 {vcore} 2.6e-06 {vcore}
+ 2.605e-06 0 0.00010355 0 0.000103555 {vcore} 0.00010365 {vcore}
+ 0.000103655 0 0.00010375 0 0.000103755 {vcore} 0.00010395 {vcore}
+ 0.000103955 0 0.00010405 0 0.000104055 {vcore} 0.00010415 {vcore}
+ 0.000104155 0 0.00010425 0 0.000104255 {vcore} 0.00010445 {vcore}
+ 0.000104455 0 0.00010485 0 0.000104855 {vcore} 0.00010505 {vcore}
+ 0.000105055 0 0.00010575 0 0.000105755 {vcore} 0.00010585 {vcore}
+ 0.000105855 0 0.000136 0 0.000136005 {vcore} 0.0001361 {vcore}
+ 0.000136105 0 0.0001362 0 0.000136205 {vcore} 0.0001364 {vcore}
+ 0.000136405 0 0.0001365 0 0.000136505 {vcore} 0.0001366 {vcore}
+ 0.000136605 0 0.0001367 0 0.000136705 {vcore} 0.0001369 {vcore}
+ 0.000136905 0 0.0001373 0 0.000137305 {vcore} 0.0001375 {vcore}
+ 0.000137505 0 0.0001381 0 0.000138105 {vcore} 0.0001382 {vcore}
+ 0.000138205 0 0.00016845 0 0.000168455 {vcore} 0.00016855 {vcore}
+ 0.000168555 0 0.00016865 0 0.000168655 {vcore} 0.00016885 {vcore}
+ 0.000168855 0 0.00016895 0 0.000168955 {vcore} 0.00016905 {vcore}
+ 0.000169055 0 0.00016915 0 0.000169155 {vcore} 0.00016935 {vcore}
+ 0.000169355 0 0.00016975 0 0.000169755 {vcore} 0.00016995 {vcore}
+ 0.000169955 0 0.00017055 0 0.000170555 {vcore} 0.00017075 {vcore}
+ 0.000170755 0
+ )
vten ten_drive 0 pwl(
+ 0 0 1e-06 0 1.005e-06 {vcore} 3.4e-06 {vcore}
+ 3.405e-06 0 0.00010345 0 0.000103455 {vcore} 0.00010585 {vcore}
+ 0.000105855 0 0.0001359 0 0.000135905 {vcore} 0.0001383 {vcore}
+ 0.000138305 0 0.00016835 0 0.000168355 {vcore} 0.00017075 {vcore}
+ 0.000170755 0
+ )
vtrst trst_n_drive 0 pwl(
+ 0 0 5e-07 0 5.05e-07 {vcore}
+ )
vforce_on force_on 0 pwl(
+ 0 0 0.0001713 0 0.000171305 1
+ )
