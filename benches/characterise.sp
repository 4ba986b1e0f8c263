DAWPA characterisation of the blocks for the real-number model, stages and flash, then the end-of-conversion block

* supply ramps up first, since the stages have no reliable operating point
vdd vdd 0 pwl(0 0 100n {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5

* held levels of 200 ns, two a segment on the way up, then steps down across each trip point,
* then a ramp up and down at 0.1 mV/ns across a window round each trip point and 1 mV/ns between
vin vin_s 0 pwl(0 0.31
+ 1000n 0.31 1001n 0.49 1200n 0.49 1201n 0.58 1400n 0.58 1401n 0.65 1600n 0.65 1601n 0.74
+ 1800n 0.74 1801n 0.89 2000n 0.89 2001n 0.61 2200n 0.61 2201n 0.41 2400n 0.41
+ 2445n 0.455 2745n 0.485 2790n 0.53 3090n 0.56 3135n 0.605 3435n 0.635 3480n 0.68 3780n 0.71
+ 3825n 0.755 4125n 0.785 4165n 0.745 4465n 0.715 4510n 0.67 4810n 0.64 4855n 0.595 5155n 0.565
+ 5200n 0.52 5500n 0.49 5545n 0.445 5845n 0.415)
rin vin_s vin 10
rin2 vin_s vin2 10

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder

* stages and flash held transparent
vfz fz 0 0

* stage 1, and stages 2 to 6 on the same input through their own source resistance
xstage1 vin r1 r1 vrefl vcm vrefh t675 t525 fz h1 l1 ib1 vdd 0 dawpa_stage1
xstage2 vin2 r2 r2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage

* next-stage input on each: two units to its virtual ground at vcm, and its two comparator input devices
* a whole stage as load stopped the run with timestep too small where its own comparators switched
xru1 r1 vcm 0 rppd w=1u l=305.6u             ; eight 38.2 um segments of a stage-2 unit
xru2 r1 vcm 0 rppd w=1u l=305.6u
xcu1 r1 vcm cap_cmim w=18u l=18u             ; unit lead capacitor
xcu2 r1 vcm cap_cmim w=18u l=18u
xmh1 vdd r1 tail_h1 0 sg13_lv_nmos w=12u l=1u ng=3   ; comparator input device as a follower
xml1 vdd r1 tail_l1 0 sg13_lv_nmos w=12u l=1u ng=3
xrh1 tail_h1 0 0 rppd w=1u l=115u                     ; 30 kOhm, about the 12 uA tail of the pair
xrl1 tail_l1 0 0 rppd w=1u l=115u
xru3 r2 vcm 0 rppd w=1u l=305.6u
xru4 r2 vcm 0 rppd w=1u l=305.6u
xcu3 r2 vcm cap_cmim w=18u l=18u
xcu4 r2 vcm cap_cmim w=18u l=18u
xmh2 vdd r2 tail_h2 0 sg13_lv_nmos w=12u l=1u ng=3
xml2 vdd r2 tail_l2 0 sg13_lv_nmos w=12u l=1u ng=3
xrh2 tail_h2 0 0 rppd w=1u l=115u
xrl2 tail_l2 0 0 rppd w=1u l=115u

xflash vin t450 t600 t750 fz q1 q2 q3 ibf vdd 0 dawpa_flash

* the idle eoc block's load on the references: its threshold divider, and its ramp resistors into the reset switch
xreoc1 vrefl vrefh 0 rppd w=2u l=461.87u
xreoc2 vrefh vrefl 0 rppd w=2u l=398u

xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u

* wires between blocks
cw1 r1 0 20f
cw2 r2 0 20f
cw3 vin 0 20f
cw4 vin2 0 20f
cw5 h1 0 20f
cw6 l1 0 20f
cw7 h2 0 20f
cw8 l2 0 20f
cw9 q1 0 20f
cw10 q2 0 20f
cw11 q3 0 20f
cw12 t450 0 20f
cw13 t525 0 20f
cw14 t600 0 20f
cw15 t675 0 20f
cw16 t750 0 20f
cw17 ib1 0 20f
cw18 ib2 0 20f
cw19 ib3 0 20f
cw20 ib4 0 20f
cw21 ib5 0 20f
cw22 ib6 0 20f
cw23 ibf 0 20f

* reltol 1e-4 stopped with timestep too small at a stage's summing node, and 1e-3 moved no held level by 1 uV
* trtol 1, as the chain benches run, since the default of 7 stopped a run at a summing node at ss_hot
.option method=gear reltol=1e-3 trtol=1 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vin_s vin vin2 r1 r2 xstage1.xstage_dac xstage2.dac vcm t450 t525 t600 t675 t750
+ h1 l1 h2 l2 q1 q2 q3 vdd
tran 1n 5845n 0 5n uic
let dac1 = v(xstage1.xstage_dac)
let dac2 = v(xstage2.dac)
wrdata characterise.txt v(vin_s) v(vin) v(vin2) v(r1) v(r2) dac1 dac2
+ v(vcm) v(t450) v(t525) v(t600) v(t675) v(t750) v(h1) v(l1) v(h2) v(l2) v(q1) v(q2) v(q3) v(vdd)
* the eoc block runs as a circuit of its own with finer steps, from the copy of its deck that the script writes
source characterise_eoc_run.sp
rusage totalcputime
.endc
.end
