DAWPA staircase, whole converter on transistors

.include $ROOT/circuits/dawpa_adc.sp
.param lsb = {0.6/256}

* supplies and references, each through its source resistance
* supply ramps up first, since the chain has no reliable operating point
vdd vdd 0 pwl(0 0 100n {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5

* sixteen held levels at 0.3 V + (15k + 8.5) LSB, so the low four code bits take every value
vin vin_s 0 pwl(
+ 0 {0.3+8.5*lsb}
+ 900n {0.3+8.5*lsb} 901n {0.3+23.5*lsb} 1400n {0.3+23.5*lsb} 1401n {0.3+38.5*lsb}
+ 1900n {0.3+38.5*lsb} 1901n {0.3+53.5*lsb} 2400n {0.3+53.5*lsb} 2401n {0.3+68.5*lsb}
+ 2900n {0.3+68.5*lsb} 2901n {0.3+83.5*lsb} 3400n {0.3+83.5*lsb} 3401n {0.3+98.5*lsb}
+ 3900n {0.3+98.5*lsb} 3901n {0.3+113.5*lsb} 4400n {0.3+113.5*lsb} 4401n {0.3+128.5*lsb}
+ 4900n {0.3+128.5*lsb} 4901n {0.3+143.5*lsb} 5400n {0.3+143.5*lsb} 5401n {0.3+158.5*lsb}
+ 5900n {0.3+158.5*lsb} 5901n {0.3+173.5*lsb} 6400n {0.3+173.5*lsb} 6401n {0.3+188.5*lsb}
+ 6900n {0.3+188.5*lsb} 6901n {0.3+203.5*lsb} 7400n {0.3+203.5*lsb} 7401n {0.3+218.5*lsb}
+ 7900n {0.3+218.5*lsb} 7901n {0.3+233.5*lsb} )
rin vin_s vin 10

* start of conversion 10 ns after each step, reset pulse at the start
vsoc soc 0 pulse(0 {vdd} 410n 1n 1n 50n 500n)
vrst rst_n 0 pwl(0 0 100n {vdd} 150n {vdd} 151n 0 200n 0 201n {vdd})

xadc vin vrefl vcm vrefh soc busy eoc h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3 vdd 0 dawpa_adc

* logic in Icarus behind bridges, vectors most significant bit first
abridge_in [rst_n busy eoc h6 h5 h4 h3 h2 h1 l6 l5 l4 l3 l2 l1 q3 q2 q1]
+ [d_rst_n d_busy d_eoc d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_q3 d_q2 d_q1] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_rst_n d_busy d_eoc d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_q3 d_q2 d_q1]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dawpa_logic.vvp"]
abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
cbusy busy 0 20f
ceoc eoc 0 20f

.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin c0 c1 c2 c3 c4 c5 c6 c7 valid eoc busy vdd
tran 0.5n 8.4u uic
wrdata staircase.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(vdd) v(vin) v(eoc)
.endc
.end
