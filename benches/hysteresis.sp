DAWPA stage-1 comparator hysteresis, static triangle through both trip points

* supply ramps up first and the run skips the operating point, which the comparators make unreliable
vdd vdd 0 pwl(0 0 1u {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5

* the ip's own reference decoupling, since bare nodes behind 5 Ohm stopped mismatch runs at a dac flip
xdecap vrefl vcm vrefh 0 dawpa_decap

vfz fz 0 0

* 4 mV/us through 30 mV beyond each threshold, where the trips lie, and 0.1 mV/ns between
vin vin_s 0 pwl(0 0.49 1.5u 0.49 1.87u 0.527 9.37u 0.557 10.57u 0.677 18.07u 0.707 18.1u 0.71 18.47u 0.673 25.97u 0.643 27.17u 0.523 34.67u 0.493)
rin vin_s vin 10

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xstage1 vin r1 r1 vrefl vcm vrefh t675 t525 fz h1 l1 ib1 vdd 0 dawpa_stage1
xstage2 r1 r2 r2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u
rload r2 vcm 40k
cw1 r1 0 20f
cw2 h1 0 20f
cw3 l1 0 20f
cw4 h2 0 20f
cw5 l2 0 20f
cw6 r2 0 20f

* trtol 1 and 1 ns steps, since coarser steps stopped mismatch samples at a dac flip with timestep too small
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin h1 l1 t675 t525 vdd
tran 1n 34.67u 1.4u uic
wrdata hysteresis.txt v(vin) v(h1) v(l1) v(t675) v(t525) v(vdd)
rusage totalcputime
.endc
.end
