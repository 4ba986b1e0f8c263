DAWPA input-referred noise of stage 1 loaded by stage 2, at a fixed input near mid-scale

vdd vdd 0 {vdd}
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
* 20 mV above mid-range, so no comparator of the two stages sits inside its hysteresis
vin vin_s 0 dc 0.62 ac 1
rin vin_s vin 10
vfz fz 0 0

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u
xde ibe ibe 0 0 sg13_lv_nmos w=2u l=2u

xstage1 vin r1 r1 vrefl vcm vrefh t675 t525 fz h1 l1 ib1 vdd 0 dawpa_stage1
xstage2 r1 r2 r2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage
* stage 3's two input units as stage 2's load, ending on an ideal 0.6 V so their current does not move vcm
vload vload 0 0.6
rload r2 vload 40k
cload r2 vload 1p

cw1 r1 0 20f
cw2 r2 0 20f
cw3 vin 0 20f
cw4 h1 0 20f
cw5 l1 0 20f
cw6 h2 0 20f
cw7 l2 0 20f
cw8 ib1 0 20f
cw9 ib2 0 20f

* no klu, which breaks .noise
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let output1 = v(r1)
let output2 = v(r2)
echo "output_v = $&output1"
echo "output2_v = $&output2"
noise v(r1) vin dec 20 1k 10g 1
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print all > noise_totals.txt
rusage totalcputime
.endc
.end
