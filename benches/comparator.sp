DAWPA comparator alone, hysteresis under a static triangle through a 0.675 V threshold

* supply ramps up first and the run skips the operating point, which the comparator makes unreliable
vdd vdd 0 pwl(0 0 1u {vdd})
vth vth_s 0 0.675
rth vth_s vth 5k
cth vth 0 0.3p
vfz fz 0 0

* 4 mV/us through 30 mV beyond the threshold, where the trips lie, as in the chain's hysteresis bench
vin vin_s 0 pwl(0 0.645 1.5u 0.645 1.82u 0.677 9.32u 0.707 9.35u 0.71 9.72u 0.673 17.22u 0.643)
rin vin_s vin 10

* bias as in a stage: the generator's output into the stage's reference diode
xbias ib ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xmref ib ib 0 0 sg13_lv_nmos w=2u l=2u
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u

* comparator into its freeze latch, as in a stage
xcmp vin vth raw ib vdd 0 dawpa_comparator
xlatch raw fz out outb vdd 0 dawpa_latch
cw1 raw 0 5f
cw2 out 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin out vth vdd
tran 5n 17.22u 1.4u uic
wrdata comparator.txt v(vin) v(out) v(vth) v(vdd)
rusage totalcputime
.endc
.end
