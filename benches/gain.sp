DAWPA first-stage gain at the VIN pin over the three DAC segments

* supply ramps up first and every level is reached by a transient, so no sample depends on an operating point
vdd vdd 0 pwl(0 0 100n {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
vfz fz 0 0

* eight held levels, each 40 mV or more from a trip point, the first long enough for the bias to settle to a few uV
* the pairs 10 mV apart at each end give the op-amp gain at 0.9 and 0.3 V out
vin vin_s 0 pwl(0 0.305
+ 1450n 0.305 1451n 0.315 1700n 0.315 1701n 0.48 1950n 0.48 1951n 0.56 2200n 0.56 2201n 0.64
+ 2450n 0.64 2451n 0.71 2700n 0.71 2701n 0.885 2950n 0.885 2951n 0.895 3200n 0.895)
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
cw2 r2 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vin_s vin r1 xstage1.xstage.sum vcm
tran 5n 3200n uic
let amp_error = v(xstage1.xstage.sum) - v(vcm)
wrdata gain.txt v(vin_s) v(vin) v(r1) amp_error
rusage totalcputime
.endc
.end
