.subckt dawpa_stage vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss scale=1 wu=1u lu=307.5u

* bias reference, 10 uA from the generator
xmref ib ib vss vss sg13_lv_nmos w=2u l=2u

* amplifier, non-inverting input on vcm
xamp vcm sum out ib vdd vss dawpa_opamp scale={scale}

* two input units, one feedback, one to the dac
xui1 vin sum vrefl vss dawpa_unit wu={wu} lu={lu}
xui2 vin sum vrefl vss dawpa_unit wu={wu} lu={lu}
xuf fb sum vrefl vss dawpa_unit wu={wu} lu={lu}
xud dac sum vrefl vss dawpa_unit wu={wu} lu={lu}

* comparators at 0.675 and 0.525 V
xch vin vth hraw ib vdd vss dawpa_comparator
xcl vin vtl lraw ib vdd vss dawpa_comparator

* freeze latches
xlh hraw fz h hb vdd vss dawpa_latch
xll lraw fz l lb vdd vss dawpa_latch

* dac decode, vcm for l and not h
xm1 nmid h vdd vdd sg13_lv_pmos w=2u l=0.13u
xm2 mid lb nmid vdd sg13_lv_pmos w=2u l=0.13u
xm3 mid h vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4 mid lb vss vss sg13_lv_nmos w=0.5u l=0.13u
xm5 midb mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 midb mid vdd vdd sg13_lv_pmos w=1u l=0.13u

* dac mux: each gate under Ru/1000 where it conducts
xm7 vrefl h dac vss sg13_lv_nmos w=16u l=0.13u      ; 0.3 V, NMOS carries it
xm8 vrefl hb dac vdd sg13_lv_pmos w=4u l=0.13u
xm9 vcm mid dac vss sg13_lv_nmos w=2u l=0.13u       ; no current at d = 0
xm10 vcm midb dac vdd sg13_lv_pmos w=4u l=0.13u
xm11 vrefh lb dac vss sg13_lv_nmos w=4u l=0.13u
xm12 vrefh l dac vdd sg13_lv_pmos w=40u l=0.13u     ; 0.9 V, PMOS carries it

cw1 sum vss 5f
cw2 dac vss 5f
cw3 hraw vss 5f
cw4 lraw vss 5f
cw5 midb vss 5f
cw6 mid vss 5f
.ends
