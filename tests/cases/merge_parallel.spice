* two fingers, one of them written with drain and source swapped, and elements that stay
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.26u pre_layout=0
X3 a g vdd vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X4 a b vss rppd l=76.64u w=2u b=0
X5 a b cap_cmim l=16u w=19.2u
C0 a vss 6.898e-17
Rfloat0 b 0 1e15
.ends cell
