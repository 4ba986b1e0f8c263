.subckt dawpa_flash vin t450 t600 t750 fz q1 q2 q3 ib vdd vss

* bias reference, 10 uA from the generator
xmref ib ib vss vss sg13_lv_nmos w=2u l=2u

xc1 vin t450 r1 ib vdd vss dawpa_comparator
xc2 vin t600 r2 ib vdd vss dawpa_comparator
xc3 vin t750 r3 ib vdd vss dawpa_comparator

* frozen before end of conversion, so the code never sees a moving bit
xl1 r1 fz q1 q1b vdd vss dawpa_latch
xl2 r2 fz q2 q2b vdd vss dawpa_latch
xl3 r3 fz q3 q3b vdd vss dawpa_latch

cw1 r1 vss 5f
cw2 r2 vss 5f
cw3 r3 vss 5f
.ends
