* Typed out by benches/string_hints.tcl; do not edit.
.nodeset v(xdut.xcore.xmux.npark1)=0.5942 v(xdut.xcore.xmux.npark2)=0.5885 v(xdut.xcore.xmux.npark3)=0.5827 v(xdut.xcore.xmux.npark4)=0.5769
+ v(xdut.xcore.xmux.npark5)=0.5712 v(xdut.xcore.xmux.npark6)=0.5654 v(xdut.xcore.xmux.npark7)=0.5596 v(xdut.xcore.xmux.npark8)=0.5538
+ v(xdut.xcore.xmux.npark9)=0.5481 v(xdut.xcore.xmux.npark10)=0.5423 v(xdut.xcore.xmux.npark11)=0.5365 v(xdut.xcore.xmux.npark12)=0.5308
+ v(xdut.xcore.xmux.npark13)=0.5250 v(xdut.xcore.xmux.npark14)=0.5192 v(xdut.xcore.xmux.npark15)=0.5135 v(xdut.xcore.xmux.npark16)=0.5077
+ v(xdut.xcore.xmux.npark17)=0.5019 v(xdut.xcore.xmux.npark18)=0.4962 v(xdut.xcore.xmux.npark19)=0.4904 v(xdut.xcore.xmux.npark20)=0.4846
+ v(xdut.xcore.xmux.npark21)=0.4788 v(xdut.xcore.xmux.npark22)=0.4731 v(xdut.xcore.xmux.npark23)=0.4673 v(xdut.xcore.xmux.npark24)=0.4615
+ v(xdut.xcore.xmux.npark25)=0.4558 v(xdut.xcore.xmux.npark26)=0.4500 v(xdut.xcore.xmux.npark27)=0.4442 v(xdut.xcore.xmux.npark28)=0.4385
+ v(xdut.xcore.xmux.npark29)=0.4327 v(xdut.xcore.xmux.npark30)=0.4269 v(xdut.xcore.xmux.npark31)=0.4212 v(xdut.xcore.xmux.npark32)=0.4154
+ v(xdut.xcore.xmux.npark33)=0.4096 v(xdut.xcore.xmux.npark34)=0.4038 v(xdut.xcore.xmux.npark35)=0.3981 v(xdut.xcore.xmux.npark36)=0.3923
+ v(xdut.xcore.xmux.npark37)=0.3865 v(xdut.xcore.xmux.npark38)=0.3808 v(xdut.xcore.xmux.npark39)=0.3750 v(xdut.xcore.xmux.npark40)=0.3692
+ v(xdut.xcore.xmux.npark41)=0.3635 v(xdut.xcore.xmux.npark42)=0.3577 v(xdut.xcore.xmux.npark43)=0.3519 v(xdut.xcore.xmux.npark44)=0.3462
+ v(xdut.xcore.xmux.npark45)=0.3404 v(xdut.xcore.xmux.npark46)=0.3346 v(xdut.xcore.xmux.npark47)=0.3288 v(xdut.xcore.xmux.npark48)=0.3231
+ v(xdut.xcore.xmux.npark49)=0.3173 v(xdut.xcore.xmux.npark50)=0.3115 v(xdut.xcore.xmux.npark51)=0.3058 v(xdut.xcore.xmux.npark52)=0.3000
+ v(xdut.xcore.xmux.npark53)=0.2942 v(xdut.xcore.xmux.npark54)=0.2885 v(xdut.xcore.xmux.npark55)=0.2827 v(xdut.xcore.xmux.npark56)=0.2769
+ v(xdut.xcore.xmux.npark57)=0.2712 v(xdut.xcore.xmux.npark58)=0.2654 v(xdut.xcore.xmux.npark59)=0.2596 v(xdut.xcore.xmux.npark60)=0.2538
+ v(xdut.xcore.xmux.npark61)=0.2481 v(xdut.xcore.xmux.npark62)=0.2423 v(xdut.xcore.xmux.npark63)=0.2365 v(xdut.xcore.xmux.npark64)=0.2308
+ v(xdut.xcore.xmux.npark65)=0.2250 v(xdut.xcore.xmux.npark66)=0.2192 v(xdut.xcore.xmux.npark67)=0.2135 v(xdut.xcore.xmux.npark68)=0.2077
+ v(xdut.xcore.xmux.npark69)=0.2019 v(xdut.xcore.xmux.npark70)=0.1962 v(xdut.xcore.xmux.npark71)=0.1904 v(xdut.xcore.xmux.npark72)=0.1846
+ v(xdut.xcore.xmux.npark73)=0.1788 v(xdut.xcore.xmux.npark74)=0.1731 v(xdut.xcore.xmux.npark75)=0.1673 v(xdut.xcore.xmux.npark76)=0.1615
+ v(xdut.xcore.xmux.npark77)=0.1558 v(xdut.xcore.xmux.npark78)=0.1500 v(xdut.xcore.xmux.npark79)=0.1442 v(xdut.xcore.xmux.npark80)=0.1385
+ v(xdut.xcore.xmux.npark81)=0.1327 v(xdut.xcore.xmux.npark82)=0.1269 v(xdut.xcore.xmux.npark83)=0.1212 v(xdut.xcore.xmux.npark84)=0.1154
+ v(xdut.xcore.xmux.npark85)=0.1096 v(xdut.xcore.xmux.npark86)=0.1038 v(xdut.xcore.xmux.npark87)=0.0981 v(xdut.xcore.xmux.npark88)=0.0923
+ v(xdut.xcore.xmux.npark89)=0.0865 v(xdut.xcore.xmux.npark90)=0.0808 v(xdut.xcore.xmux.npark91)=0.0750 v(xdut.xcore.xmux.npark92)=0.0692
+ v(xdut.xcore.xmux.npark93)=0.0635 v(xdut.xcore.xmux.npark94)=0.0577 v(xdut.xcore.xmux.npark95)=0.0519 v(xdut.xcore.xmux.npark96)=0.0462
+ v(xdut.xcore.xmux.npark97)=0.0404 v(xdut.xcore.xmux.npark98)=0.0346 v(xdut.xcore.xmux.npark99)=0.0288 v(xdut.xcore.xmux.npark100)=0.0231
+ v(xdut.xcore.xmux.npark101)=0.0173 v(xdut.xcore.xmux.npark102)=0.0115 v(xdut.xcore.xmux.npark103)=0.0058 v(xdut.xcore.xmux.ntap_1)=0.600
+ v(xdut.xcore.xmux.ntap_2)=0.600 v(xdut.xcore.xmux.ntap_3)=0.600 v(xdut.xcore.xmux.ntap_4)=0.600 v(xdut.xcore.xmux.ntap_5)=0.600
+ v(xdut.xcore.xmux.ntap_6)=0.600 v(xdut.xcore.xmux.ntap_7)=0.600 v(xdut.xcore.xmux.ntap_8)=0.600 v(xdut.xcore.xmux.ntap_9)=0.600
+ v(xdut.xcore.xpass.ndiv1)=1.050 v(xdut.xcore.xpass.ndiv2)=0.900 v(xdut.xcore.xpass.ndiv3)=0.750 v(xdut.xcore.xpass.ndiv5)=0.450
+ v(xdut.xcore.xpass.ndiv6)=0.300 v(xdut.xcore.xpass.ndiv7)=0.150
