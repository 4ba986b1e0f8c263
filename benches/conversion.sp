DAWPA conversion time, full-scale steps and steps onto trip points found by a slow ramp

.include $ROOT/circuits/dawpa_adc.sp
.param lsb = {0.6/256}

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

* ramp with the latches open, 0.15 mV/ns across a window around each trip point and 1 mV/ns between them,
* then eight slots of 450 ns, each a step with a start of conversion and 100 ns at the low end before the next slot
* a moving input costs about 17 time points a ns, so the windows are only as wide as the corners need
* the ramp waits until 750 ns, since the reference buffers settle from the supply ramp until about 650 ns at ss_hot
vramp ramp 0 pwl(0 0.505 750n 0.505 777n 0.532 923.7n 0.554 932.7n 0.563 1072.7n 0.584 1122.7n 0.634 1282.7n 0.658
+ 1307.7n 0.683 1447.7n 0.704)
vwramp wramp 0 pwl(0 1 1650n 1 1651n 0)
vwlow wlow 0 pwl(0 0 1650n 0 1651n 1 1800n 1 1801n 0 2150n 0 2151n 1 2700n 1 2701n 0
+ 3050n 0 3051n 1 3150n 1 3151n 0 3500n 0 3501n 1 3600n 1 3601n 0 3950n 0 3951n 1 4050n 1 4051n 0
+ 4400n 0 4401n 1 4500n 1 4501n 0 4850n 0 4851n 1 4950n 1 4951n 0)
vwhigh whigh 0 pwl(0 0 1800n 0 1801n 1 2150n 1 2151n 0)
vwl1 wl1 0 pwl(0 0 2700n 0 2701n 1 3050n 1 3051n 0)
vwl1p wl1p 0 pwl(0 0 3150n 0 3151n 1 3500n 1 3501n 0)
vwh1 wh1 0 pwl(0 0 3600n 0 3601n 1 3950n 1 3951n 0)
vwh1p wh1p 0 pwl(0 0 4050n 0 4051n 1 4400n 1 4401n 0)
vwh2 wh2 0 pwl(0 0 4500n 0 4501n 1 4850n 1 4851n 0)
vwl2 wl2 0 pwl(0 0 4950n 0 4951n 1)
bvin vin_s 0 v = v(wramp)*v(ramp) + v(wlow)*{0.3+0.5*lsb} + v(whigh)*{0.9-0.5*lsb}
+ + v(wl1)*v(hold_l1) + v(wl1p)*(v(hold_l1)+{lsb/2}) + v(wh1)*v(hold_h1) + v(wh1p)*(v(hold_h1)+{lsb/2})
+ + v(wh2)*v(hold_h2) + v(wl2)*v(hold_l2)
* vin source as the datasheet states it, at most 50 Ohm with at least 20 pF at the pin
rin vin_s vin 50
cvin vin 0 20p
vsoc soc 0 pulse(0 {vdd} 1800n 1n 1n 50n 450n)
* reset pulse at 250 ns as in the staircase, since an edge at 150 ns stopped a chain at ss_hot
vrst rst_n 0 pwl(0 0 100n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})

* trip points held during the ramp: stage 1 rising, stage 2 falling while stage 1 sits at d = 0
evin vin_copy 0 vin 0 1
bctl_l1 ctl_l1 0 v = (v(l1) < {vdd/2} && time < 1.65u) ? 1 : 0
bctl_h1 ctl_h1 0 v = (v(h1) < {vdd/2} && time < 1.65u) ? 1 : 0
bctl_h2 ctl_h2 0 v = (v(l1) > {vdd/2} && v(h1) < {vdd/2} && v(h2) > {vdd/2} && time < 1.65u) ? 1 : 0
bctl_l2 ctl_l2 0 v = (v(l1) > {vdd/2} && v(h1) < {vdd/2} && v(l2) > {vdd/2} && time < 1.65u) ? 1 : 0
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
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
alogic [d_rst_n d_busy d_eoc d_h6 d_h5 d_h4 d_h3 d_h2 d_h1 d_l6 d_l5 d_l4 d_l3 d_l2 d_l1 d_q3 d_q2 d_q1]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dawpa_logic.vvp"]
abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
cbusy busy 0 20f
ceoc eoc 0 20f

* steps of at most 0.5 ns, since at 2 ns the EOC comparator decided within one step at ff_cold
* and the run stopped there with timestep too small
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin c0 c1 c2 c3 c4 c5 c6 c7 valid eoc busy hold_l1 hold_h1 hold_h2 hold_l2 vdd
+ xadc.fz1 xadc.fz2 xadc.fz3 xadc.fz4 xadc.fz5 xadc.fz6 xadc.fzq xadc.r6 h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3
tran 2n 5300n 0 0.5n uic
wrdata conversion.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(valid) v(vdd) v(vin) v(eoc) v(busy)
+ v(hold_l1) v(hold_h1) v(hold_h2) v(hold_l2)
+ v(xadc.fz1) v(xadc.fz2) v(xadc.fz3) v(xadc.fz4) v(xadc.fz5) v(xadc.fz6) v(xadc.fzq) v(xadc.r6)
+ v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(q1) v(q2) v(q3)
rusage totalcputime
.endc
.end
