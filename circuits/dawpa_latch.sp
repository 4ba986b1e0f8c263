.subckt dawpa_latch d fz q qb vdd vss

* freeze inverter
xm1 fzb fz vss vss sg13_lv_nmos w=0.5u l=0.13u
xm2 fzb fz vdd vdd sg13_lv_pmos w=1u l=0.13u

* input gate, open while fz is low
xm3 d fzb x vss sg13_lv_nmos w=0.5u l=0.13u
xm4 d fz x vdd sg13_lv_pmos w=1u l=0.13u

* storage loop, closed while fz is high
xm5 y x vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 y x vdd vdd sg13_lv_pmos w=1u l=0.13u
xm7 xf y vss vss sg13_lv_nmos w=0.3u l=0.13u     ; weak keeper
xm8 xf y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm9 xf fz x vss sg13_lv_nmos w=0.5u l=0.13u
xm10 xf fzb x vdd sg13_lv_pmos w=1u l=0.13u

* outputs drive the mux gates and the logic
xm11 q y vss vss sg13_lv_nmos w=1u l=0.13u
xm12 q y vdd vdd sg13_lv_pmos w=2u l=0.13u
xm13 qb q vss vss sg13_lv_nmos w=1u l=0.13u
xm14 qb q vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends
