DAWPA first-stage gain at the VIN pin over the three DAC segments

vdd vdd 0 {vdd}
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
vfz fz 0 0
vin vin_s 0 0.6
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

.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* short sweeps inside each segment, so no sweep crosses a trip point
* stop 0.1 mV past the last point, which rounding can drop
dc vin 0.305 0.3151 0.01
wrdata gain1.txt v(vin_s) v(vin) v(r1) v(xstage1.xstage.sum) v(vcm)
dc vin 0.32 0.4801 0.16
wrdata gain2.txt v(vin_s) v(vin) v(r1) v(xstage1.xstage.sum) v(vcm)
dc vin 0.56 0.6401 0.08
wrdata gain3.txt v(vin_s) v(vin) v(r1) v(xstage1.xstage.sum) v(vcm)
dc vin 0.71 0.8801 0.17
wrdata gain4.txt v(vin_s) v(vin) v(r1) v(xstage1.xstage.sum) v(vcm)
dc vin 0.885 0.8951 0.01
wrdata gain5.txt v(vin_s) v(vin) v(r1) v(xstage1.xstage.sum) v(vcm)
.endc
.end
