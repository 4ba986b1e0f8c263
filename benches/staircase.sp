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
rrefll vrefl_s vrefl_lad 5
rrefhl vrefh_s vrefh_lad 5

* sixteen held levels at 0.3 V + (15k + 8.5) LSB, so the low four code bits take every value
* 400 ns a level: 10 ns to the start, about 300 ns of conversion at ss_hot, then the reset
* from 7.3 us the conversion bench's ramp with the latches open, 0.15 mV/ns across a window around each trip point
vin vin_s 0 pwl(
+ 0 {0.3+8.5*lsb}
+ 1200n {0.3+8.5*lsb} 1201n {0.3+23.5*lsb} 1600n {0.3+23.5*lsb} 1601n {0.3+38.5*lsb}
+ 2000n {0.3+38.5*lsb} 2001n {0.3+53.5*lsb} 2400n {0.3+53.5*lsb} 2401n {0.3+68.5*lsb}
+ 2800n {0.3+68.5*lsb} 2801n {0.3+83.5*lsb} 3200n {0.3+83.5*lsb} 3201n {0.3+98.5*lsb}
+ 3600n {0.3+98.5*lsb} 3601n {0.3+113.5*lsb} 4000n {0.3+113.5*lsb} 4001n {0.3+128.5*lsb}
+ 4400n {0.3+128.5*lsb} 4401n {0.3+143.5*lsb} 4800n {0.3+143.5*lsb} 4801n {0.3+158.5*lsb}
+ 5200n {0.3+158.5*lsb} 5201n {0.3+173.5*lsb} 5600n {0.3+173.5*lsb} 5601n {0.3+188.5*lsb}
+ 6000n {0.3+188.5*lsb} 6001n {0.3+203.5*lsb} 6400n {0.3+203.5*lsb} 6401n {0.3+218.5*lsb}
+ 6800n {0.3+218.5*lsb} 6801n {0.3+233.5*lsb}
+ 7200n {0.3+233.5*lsb} 7201n 0.505 7300n 0.505 7327n 0.532 7473.7n 0.554 7482.7n 0.563 7622.7n 0.584
+ 7672.7n 0.634 7832.7n 0.658 7857.7n 0.683 7997.7n 0.704 )
* vin source as the datasheet states it, at most 50 Ohm with at least 20 pF at the pin
rin vin_s vin 50
cvin vin 0 20p

* start of conversion 10 ns after each step, the first level held 800 ns, since the reference buffers
* settle from the supply ramp until about 650 ns at ss_hot, and no start during the closing ramp
* pulse the reset at 250 ns, since an edge at 150 ns stopped the chain at ss_hot with timestep too small,
* and keep its falling edge, which the logic's asynchronous reset needs in simulation
vsoc soc 0 pulse(0 {vdd} 810n 1n 1n 50n 400n 16)
vrst rst_n 0 pwl(0 0 100n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})

* trip points held during the closing ramp: stage 1 rising, stage 2 falling while stage 1 sits at d = 0
evin vin_copy 0 vin 0 1
bctl_l1 ctl_l1 0 v = (v(l1) < {vdd/2} && time > 7.25u) ? 1 : 0
bctl_h1 ctl_h1 0 v = (v(h1) < {vdd/2} && time > 7.25u) ? 1 : 0
bctl_h2 ctl_h2 0 v = (v(l1) > {vdd/2} && v(h1) < {vdd/2} && v(h2) > {vdd/2} && time > 7.25u) ? 1 : 0
bctl_l2 ctl_l2 0 v = (v(l1) > {vdd/2} && v(h1) < {vdd/2} && v(l2) > {vdd/2} && time > 7.25u) ? 1 : 0
sl1 vin_copy hold_l1 ctl_l1 0 track
sh1 vin_copy hold_h1 ctl_h1 0 track
sh2 vin_copy hold_h2 ctl_h2 0 track
sl2 vin_copy hold_l2 ctl_l2 0 track
chl1 hold_l1 0 1p
chh1 hold_h1 0 1p
chh2 hold_h2 0 1p
chl2 hold_l2 0 1p
.model track sw(vt=0.5 vh=0.1 ron=100 roff=1e15)

xadc vin vrefl vcm vrefh vrefl_lad vrefh_lad soc rst_n busy eoc h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3 vdd 0 dawpa_adc

* logic in Icarus behind bridges, vectors most significant bit first
abridge_in [rst_n busy eoc h6 h5 h4 h3 h2 h1 l6 l5 l4 l3 l2 l1 q3 q2 q1]
+ [d_rst_n d_busy d_eoc d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_q3 d_q2 d_q1] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n) ; 1 ns took 10 % less CPU than 10 ps
alogic [d_rst_n d_busy d_eoc d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_q3 d_q2 d_q1]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dawpa_logic.vvp"]
abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
cbusy busy 0 20f
ceoc eoc 0 20f

* keep the trtol of 1 that the bridges force and the default chgtol
* xtrtol=3 or chgtol=1e-13 each stopped a staircase at a stage freeze with timestep too small
* steps of at most 0.5 ns, since at 2 ns the EOC comparator decided within one step at ff_cold
* and the run stopped there with timestep too small
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin c0 c1 c2 c3 c4 c5 c6 c7 valid vdd
+ xadc.fzq xadc.r6 h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 hold_l1 hold_h1 hold_h2 hold_l2
tran 2n 8u 0 0.5n uic
wrdata staircase.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(vdd) v(vin)
+ v(xadc.fzq) v(xadc.r6) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6)
+ v(hold_l1) v(hold_h1) v(hold_h2) v(hold_l2)
rusage totalcputime
.endc
.end
