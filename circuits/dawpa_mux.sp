.subckt dawpa_mux h hb l lb dac vrefl vcm vrefh vdd vss

* each reference makes only once the other two gates read off, so no two conduct together
* vrefl for h, when the vcm and vrefh gates are off
xm1 nl hb lstack1 vdd sg13_lv_pmos w=1.5u l=0.13u              ; nor3, three in series
xm2 lstack1 onc lstack2 vdd sg13_lv_pmos w=1.5u l=0.13u        ; nor3, three in series
xm3 lstack2 onh vdd vdd sg13_lv_pmos w=1.5u l=0.13u            ; nor3, three in series
xm4 nl hb vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xm5 nl onc vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor3
xm6 nl onh vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor3

* vcm for l and not h, when the vrefl and vrefh gates are off
xm7 nc lb cstack1 vdd sg13_lv_pmos w=2u l=0.13u                ; nor4, four in series
xm8 cstack1 h cstack2 vdd sg13_lv_pmos w=2u l=0.13u            ; nor4, four in series
xm9 cstack2 onl cstack3 vdd sg13_lv_pmos w=2u l=0.13u          ; nor4, four in series
xm10 cstack3 onh vdd vdd sg13_lv_pmos w=2u l=0.13u             ; nor4, four in series
xm11 nc lb vss vss sg13_lv_nmos w=0.5u l=0.13u                 ; minimum nor4
xm12 nc h vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor4
xm13 nc onl vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum nor4
xm14 nc onh vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum nor4

* vrefh for not l, when the vrefl and vcm gates are off
xm15 nh l hstack1 vdd sg13_lv_pmos w=1.5u l=0.13u              ; nor3, three in series
xm16 hstack1 onl hstack2 vdd sg13_lv_pmos w=1.5u l=0.13u       ; nor3, three in series
xm17 hstack2 onc vdd vdd sg13_lv_pmos w=1.5u l=0.13u           ; nor3, three in series
xm18 nh l vss vss sg13_lv_nmos w=0.5u l=0.13u                  ; minimum nor3
xm19 nh onl vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum nor3
xm20 nh onc vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum nor3

* gate drivers; each feedback is taken where its gate turns off last
xm21 nlb nl vss vss sg13_lv_nmos w=0.5u l=0.13u                ; minimum
xm22 nlb nl vdd vdd sg13_lv_pmos w=1u l=0.13u                  ; minimum
xm23 onl nlb vss vss sg13_lv_nmos w=2u l=0.13u                 ; 60 fF of vrefl gate
xm24 onl nlb vdd vdd sg13_lv_pmos w=4u l=0.13u                 ; 60 fF of vrefl gate
xm25 offc nc vss vss sg13_lv_nmos w=1u l=0.13u                 ; pmos gate and the buffer in 0.2 ns
xm26 offc nc vdd vdd sg13_lv_pmos w=2u l=0.13u                 ; pmos gate and the buffer in 0.2 ns
xm27 onc offc vss vss sg13_lv_nmos w=6u l=0.13u                ; 1.1 pF of gate in about 1.5 ns
xm28 onc offc vdd vdd sg13_lv_pmos w=12u l=0.13u               ; 1.1 pF of gate in about 1.5 ns
xm29 offh nh vss vss sg13_lv_nmos w=2u l=0.13u                 ; 0.2 pF of gate in under 1 ns
xm30 offh nh vdd vdd sg13_lv_pmos w=4u l=0.13u                 ; 0.2 pF of gate in under 1 ns
xm31 onh offh vss vss sg13_lv_nmos w=0.3u l=0.13u              ; weak pull-down reads off only above 0.7 V
xm32 onh offh vdd vdd sg13_lv_pmos w=1u l=0.13u                ; weak pull-down reads off only above 0.7 V

* reference gates, each under Ru/1000 where it conducts
xm33 vrefl onl dac vss sg13_lv_nmos w=32u l=0.13u ng=2         ; 0.3 V, a pmos would be off there
xm34 vcm onc dac vss sg13_lv_nmos w=400u l=0.3u ng=50          ; L for the lowest Vth, 0.48 V of vgs at ss_cold needs the width
xm35 vcm offc dac vdd sg13_lv_pmos w=16u l=0.3u ng=2           ; no dc current at d = 0
xm36 vrefh offh dac vdd sg13_lv_pmos w=96u l=0.13u ng=12       ; 0.9 V, an nmos would be nearly off there, half the budget at ss_cold
.ends
