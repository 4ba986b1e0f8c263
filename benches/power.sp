DAWPA supply power over four conversions spread over the range

.include $ROOT/circuits/dawpa_adc.sp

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
* four conversions from 900 ns, once the reference buffers have settled from the supply ramp
vin vin_s 0 pwl(0 0.36 1400n 0.36 1401n 0.52 1900n 0.52 1901n 0.68 2400n 0.68 2401n 0.84)
* vin source as the datasheet states it, at most 50 Ohm with at least 20 pF at the pin
rin vin_s vin 50
cvin vin 0 20p
vsoc soc 0 pulse(0 {vdd} 910n 1n 1n 50n 500n)
* reset pulse at 250 ns as in the staircase, since an edge at 150 ns stopped a chain at ss_hot
vrst rst_n 0 pwl(0 0 100n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})

xadc vin vrefl vcm vrefh vrefl_lad vrefh_lad soc rst_n busy eoc h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3 vdd 0 dawpa_adc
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
save i(vdd) vdd
tran 2n 2900n 0 0.5n uic
wrdata power.txt i(vdd) v(vdd)
rusage totalcputime
.endc
.end
