* Typed out by benches/string_hints.tcl; do not edit.
.nodeset v(xdut.xcore.xmux.npark1)=0.5943 v(xdut.xcore.xmux.npark2)=0.5886 v(xdut.xcore.xmux.npark3)=0.5829 v(xdut.xcore.xmux.npark4)=0.5771
+ v(xdut.xcore.xmux.npark5)=0.5714 v(xdut.xcore.xmux.npark6)=0.5657 v(xdut.xcore.xmux.npark7)=0.5600 v(xdut.xcore.xmux.npark8)=0.5543
+ v(xdut.xcore.xmux.npark9)=0.5486 v(xdut.xcore.xmux.npark10)=0.5429 v(xdut.xcore.xmux.npark11)=0.5371 v(xdut.xcore.xmux.npark12)=0.5314
+ v(xdut.xcore.xmux.npark13)=0.5257 v(xdut.xcore.xmux.npark14)=0.5200 v(xdut.xcore.xmux.npark15)=0.5143 v(xdut.xcore.xmux.npark16)=0.5086
+ v(xdut.xcore.xmux.npark17)=0.5029 v(xdut.xcore.xmux.npark18)=0.4971 v(xdut.xcore.xmux.npark19)=0.4914 v(xdut.xcore.xmux.npark20)=0.4857
+ v(xdut.xcore.xmux.npark21)=0.4800 v(xdut.xcore.xmux.npark22)=0.4743 v(xdut.xcore.xmux.npark23)=0.4686 v(xdut.xcore.xmux.npark24)=0.4629
+ v(xdut.xcore.xmux.npark25)=0.4571 v(xdut.xcore.xmux.npark26)=0.4514 v(xdut.xcore.xmux.npark27)=0.4457 v(xdut.xcore.xmux.npark28)=0.4400
+ v(xdut.xcore.xmux.npark29)=0.4343 v(xdut.xcore.xmux.npark30)=0.4286 v(xdut.xcore.xmux.npark31)=0.4229 v(xdut.xcore.xmux.npark32)=0.4171
+ v(xdut.xcore.xmux.npark33)=0.4114 v(xdut.xcore.xmux.npark34)=0.4057 v(xdut.xcore.xmux.npark35)=0.4000 v(xdut.xcore.xmux.npark36)=0.3943
+ v(xdut.xcore.xmux.npark37)=0.3886 v(xdut.xcore.xmux.npark38)=0.3829 v(xdut.xcore.xmux.npark39)=0.3771 v(xdut.xcore.xmux.npark40)=0.3714
+ v(xdut.xcore.xmux.npark41)=0.3657 v(xdut.xcore.xmux.npark42)=0.3600 v(xdut.xcore.xmux.npark43)=0.3543 v(xdut.xcore.xmux.npark44)=0.3486
+ v(xdut.xcore.xmux.npark45)=0.3429 v(xdut.xcore.xmux.npark46)=0.3371 v(xdut.xcore.xmux.npark47)=0.3314 v(xdut.xcore.xmux.npark48)=0.3257
+ v(xdut.xcore.xmux.npark49)=0.3200 v(xdut.xcore.xmux.npark50)=0.3143 v(xdut.xcore.xmux.npark51)=0.3086 v(xdut.xcore.xmux.npark52)=0.3029
+ v(xdut.xcore.xmux.npark53)=0.2971 v(xdut.xcore.xmux.npark54)=0.2914 v(xdut.xcore.xmux.npark55)=0.2857 v(xdut.xcore.xmux.npark56)=0.2800
+ v(xdut.xcore.xmux.npark57)=0.2743 v(xdut.xcore.xmux.npark58)=0.2686 v(xdut.xcore.xmux.npark59)=0.2629 v(xdut.xcore.xmux.npark60)=0.2571
+ v(xdut.xcore.xmux.npark61)=0.2514 v(xdut.xcore.xmux.npark62)=0.2457 v(xdut.xcore.xmux.npark63)=0.2400 v(xdut.xcore.xmux.npark64)=0.2343
+ v(xdut.xcore.xmux.npark65)=0.2286 v(xdut.xcore.xmux.npark66)=0.2229 v(xdut.xcore.xmux.npark67)=0.2171 v(xdut.xcore.xmux.npark68)=0.2114
+ v(xdut.xcore.xmux.npark69)=0.2057 v(xdut.xcore.xmux.npark70)=0.2000 v(xdut.xcore.xmux.npark71)=0.1943 v(xdut.xcore.xmux.npark72)=0.1886
+ v(xdut.xcore.xmux.npark73)=0.1829 v(xdut.xcore.xmux.npark74)=0.1771 v(xdut.xcore.xmux.npark75)=0.1714 v(xdut.xcore.xmux.npark76)=0.1657
+ v(xdut.xcore.xmux.npark77)=0.1600 v(xdut.xcore.xmux.npark78)=0.1543 v(xdut.xcore.xmux.npark79)=0.1486 v(xdut.xcore.xmux.npark80)=0.1429
+ v(xdut.xcore.xmux.npark81)=0.1371 v(xdut.xcore.xmux.npark82)=0.1314 v(xdut.xcore.xmux.npark83)=0.1257 v(xdut.xcore.xmux.npark84)=0.1200
+ v(xdut.xcore.xmux.npark85)=0.1143 v(xdut.xcore.xmux.npark86)=0.1086 v(xdut.xcore.xmux.npark87)=0.1029 v(xdut.xcore.xmux.npark88)=0.0971
+ v(xdut.xcore.xmux.npark89)=0.0914 v(xdut.xcore.xmux.npark90)=0.0857 v(xdut.xcore.xmux.npark91)=0.0800 v(xdut.xcore.xmux.npark92)=0.0743
+ v(xdut.xcore.xmux.npark93)=0.0686 v(xdut.xcore.xmux.npark94)=0.0629 v(xdut.xcore.xmux.npark95)=0.0571 v(xdut.xcore.xmux.npark96)=0.0514
+ v(xdut.xcore.xmux.npark97)=0.0457 v(xdut.xcore.xmux.npark98)=0.0400 v(xdut.xcore.xmux.npark99)=0.0343 v(xdut.xcore.xmux.npark100)=0.0286
+ v(xdut.xcore.xmux.npark101)=0.0229 v(xdut.xcore.xmux.npark102)=0.0171 v(xdut.xcore.xmux.npark103)=0.0114 v(xdut.xcore.xmux.npark104)=0.0057
+ v(xdut.xcore.xmux.ntap_1)=0.600 v(xdut.xcore.xmux.ntap_2)=0.600 v(xdut.xcore.xmux.ntap_3)=0.600 v(xdut.xcore.xmux.ntap_4)=0.600
+ v(xdut.xcore.xmux.ntap_5)=0.600 v(xdut.xcore.xmux.ntap_6)=0.600 v(xdut.xcore.xmux.ntap_7)=0.600 v(xdut.xcore.xmux.ntap_8)=0.600
+ v(xdut.xcore.xmux.ntap_9)=0.600 v(xdut.xcore.xpass.ndiv1)=1.050 v(xdut.xcore.xpass.ndiv2)=0.900 v(xdut.xcore.xpass.ndiv3)=0.750
+ v(xdut.xcore.xpass.ndiv5)=0.450 v(xdut.xcore.xpass.ndiv6)=0.300 v(xdut.xcore.xpass.ndiv7)=0.150
