DAWPA stage 1 alone, comparator hysteresis under a static triangle, fixed stage-2 input load

vdd vdd 0 pwl(0 0 1u {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5

* the ip's own reference decoupling, since bare nodes behind 5 Ohm stopped mismatch runs at a dac flip
.include $ROOT/circuits/dawpa_decap.sp
xdecap vrefl vcm vrefh 0 dawpa_decap

vfz fz 0 0

* bias generator and ladder of the chain, the other bias outputs into their block diodes
.include $ROOT/circuits/dawpa_bias.sp
.include $ROOT/circuits/dawpa_ladder.sp
xbias ib ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u

* 4 mV/us through 30 mV beyond each threshold, where the trips lie, and 0.1 mV/ns between
vin vin_s 0 pwl(0 0.49 1.5u 0.49 1.87u 0.527 9.37u 0.557 10.57u 0.677 18.07u 0.707 18.1u 0.71 18.47u 0.673 25.97u 0.643 27.17u 0.523 34.67u 0.493)
rin vin_s vin 10

xstage1 vin r1 r1 vrefl vcm vrefh t675 t525 fz h1 l1 ib vdd 0 dawpa_stage1

* stage-2 input: two units to its virtual ground at vcm, and its two comparator input devices
xru1 r1 vcm 0 rppd w=1u l=305.6u             ; eight 38.2 um segments of a stage-2 unit
xru2 r1 vcm 0 rppd w=1u l=305.6u
xcu1 r1 vcm cap_cmim w=18u l=18u             ; unit lead capacitor
xcu2 r1 vcm cap_cmim w=18u l=18u
xmh vdd r1 tail_h 0 sg13_lv_nmos w=12u l=1u ng=3     ; comparator input device as a follower
xml vdd r1 tail_l 0 sg13_lv_nmos w=12u l=1u ng=3
xrh tail_h 0 0 rppd w=1u l=115u                       ; 30 kOhm, about the 12 uA tail of the pair
xrl tail_l 0 0 rppd w=1u l=115u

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
