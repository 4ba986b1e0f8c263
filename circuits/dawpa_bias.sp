.subckt dawpa_bias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd vss

* constant-gm core, K = 4
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u      ; unit diode, long L against channel-length modulation
xm2 vbp vbn ns vss sg13_lv_nmos w=4u l=2u m=4    ; K = 4 sets gm1 = 1/R
xr1 ns vss vss rppd w=2u l=66u                  ; about 8.5 kOhm, 12 uA at tt and 7 uA at ss_cold
xm3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u      ; mirror top, matches the outputs
xm4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u      ; diode of the top mirror

* start-up: pulls vbp low until the core conducts
xm5 sx vss vdd vdd sg13_lv_pmos w=0.5u l=4u      ; weak pull-up, a few uA at most
xm6 sx vbn vss vss sg13_lv_nmos w=4u l=1u      ; overpowers the pull-up once vbn is up
xm7 vbp sx vbn vss sg13_lv_nmos w=1u l=0.5u    ; kick current into the core diode
cw1 vbn vss 5f
cw2 vbp vss 5f
cw3 sx vss 5f

* one output a block, 10 uA into its own diode
xo1 ib1 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo2 ib2 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo3 ib3 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo4 ib4 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo5 ib5 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xo6 ib6 vbp vdd vdd sg13_lv_pmos w=8u l=2u
xof ibf vbp vdd vdd sg13_lv_pmos w=8u l=2u
xoe ibe vbp vdd vdd sg13_lv_pmos w=8u l=2u
.ends
