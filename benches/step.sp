DAWPA stage settling after a forced dac flip, stage 1 loaded by stage 2, stage 2 by stage 3

* supply ramps up first, since the stages have no reliable operating point
vdd vdd 0 pwl(0 0 100n {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5

* d = -1 is frozen at 0.5 V, the input moves to 0.55 V, and the release at 600 ns flips stage 1 to d = 0,
* a 300 mV step from 0.4 to 0.7 V at its output
vin vin_s 0 pwl(0 0.5 320n 0.5 340n 0.55)
* vin source as the datasheet states it, at most 50 Ohm with at least 20 pF at the pin
rin vin_s vin 50
cvin vin 0 20p
vfz fz1 0 pwl(0 0 300n 0 301n {vdd} 600n {vdd} 601n 0)
vfzload fz 0 0

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xstage1 vin r1 r1 vrefl vcm vrefh t675 t525 fz1 h1 l1 ib1 vdd 0 dawpa_stage1
xstage2 r1 r2 r2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage
xstage3 r2 r3 r3 vrefl vcm vrefh t675 t525 fz h3 l3 ib3 vdd 0 dawpa_stage
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u
rload r3 vcm 40k
cw1 r1 0 20f
cw2 r2 0 20f
cw3 r3 0 20f
cw4 h1 0 20f
cw5 l1 0 20f
cw6 h2 0 20f
cw7 l2 0 20f
cw8 h3 0 20f
cw9 l3 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save r1 r2 fz1 vdd
tran 0.1n 850n uic
wrdata step.txt v(r1) v(r2) v(fz1) v(vdd)
rusage totalcputime
.endc
.end
