.subckt dawpa_mux h hb l lb dac vrefl vcm vrefh vdd vss

* decode, vcm for l and not h
xm1 nmid h vdd vdd sg13_lv_pmos w=2u l=0.13u
xm2 mid lb nmid vdd sg13_lv_pmos w=2u l=0.13u
xm3 mid h vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4 mid lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm5 midb mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 midb mid vdd vdd sg13_lv_pmos w=1u l=0.13u

* buffers for the wide vrefh and vcm gates, so the latch and the decode see a small load
xm7 ldrive lb vss vss sg13_lv_nmos w=2u l=0.13u                ; 0.3 pF of gate in about 1 ns
xm8 ldrive lb vdd vdd sg13_lv_pmos w=4u l=0.13u
xm15 mdrive midb vss vss sg13_lv_nmos w=6u l=0.13u             ; 1.1 pF of gate in about 1.5 ns
xm16 mdrive midb vdd vdd sg13_lv_pmos w=12u l=0.13u

* transmission gates, each under Ru/1000 where it conducts
xm9 vrefl h dac vss sg13_lv_nmos w=32u l=0.13u ng=2          ; 0.3 V, NMOS carries it
xm10 vrefl hb dac vdd sg13_lv_pmos w=4u l=0.13u
xm11 vcm mdrive dac vss sg13_lv_nmos w=400u l=0.3u ng=50     ; L for the lowest Vth, 0.48 V of vgs at ss_cold needs the width
xm12 vcm midb dac vdd sg13_lv_pmos w=16u l=0.3u ng=2         ; no dc current at d = 0
xm13 vrefh lb dac vss sg13_lv_nmos w=4u l=0.13u
xm14 vrefh ldrive dac vdd sg13_lv_pmos w=160u l=0.13u ng=16  ; 0.9 V, PMOS alone, the NMOS is nearly off
.ends
