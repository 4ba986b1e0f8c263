.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u
X1 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=half l=0.13u
.ends cell
