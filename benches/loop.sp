DAWPA loop gain of every stage, Tian probe at each op-amp output

vdd vdd 0 {vdd}
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
vin vin_s 0 0.6
rin vin_s vin 10
vfz fz 0 0

xbias_loop ib1 ib2 ib3 ib4 ib5 ib6 ibx1 ibx2 vdd 0 dawpa_bias
xbias_load jb2 jb3 jb4 jb5 jb6 jbf jbx1 jbx2 vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xdx1 ibx1 ibx1 0 0 sg13_lv_nmos w=2u l=2u
xdx2 ibx2 ibx2 0 0 sg13_lv_nmos w=2u l=2u
xdx3 jbx1 jbx1 0 0 sg13_lv_nmos w=2u l=2u
xdx4 jbx2 jbx2 0 0 sg13_lv_nmos w=2u l=2u

* each stage at mid-range with its next stage as load, loop broken between op-amp output and feedback unit
* a chained operating point of all six stages does not converge, so the loops are measured side by side
xstage1 vin a1 b1 vrefl vcm vrefh t675 t525 fz h1 l1 ib1 vdd 0 dawpa_stage1
xnext1 a1 n1 n1 vrefl vcm vrefh t675 t525 fz g1 m1 jb2 vdd 0 dawpa_stage

xstage2 vin a2 b2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage
xnext2 a2 n2 n2 vrefl vcm vrefh t675 t525 fz g2 m2 jb3 vdd 0 dawpa_stage
xstage3 vin a3 b3 vrefl vcm vrefh t675 t525 fz h3 l3 ib3 vdd 0 dawpa_stage
xnext3 a3 n3 n3 vrefl vcm vrefh t675 t525 fz g3 m3 jb4 vdd 0 dawpa_stage
xstage4 vin a4 b4 vrefl vcm vrefh t675 t525 fz h4 l4 ib4 vdd 0 dawpa_stage
xnext4 a4 n4 n4 vrefl vcm vrefh t675 t525 fz g4 m4 jb5 vdd 0 dawpa_stage
xstage5 vin a5 b5 vrefl vcm vrefh t675 t525 fz h5 l5 ib5 vdd 0 dawpa_stage
xnext5 a5 n5 n5 vrefl vcm vrefh t675 t525 fz g5 m5 jb6 vdd 0 dawpa_stage
xstage6 vin a6 b6 vrefl vcm vrefh t675 t525 fz h6 l6 ib6 vdd 0 dawpa_stage
xnext6 a6 t450 t600 t750 fz q1 q2 q3 jbf vdd 0 dawpa_flash
rload1 n1 vcm 40k
rload2 n2 vcm 40k
rload3 n3 vcm 40k
rload4 n4 vcm 40k
rload5 n5 vcm 40k

vprobe1 b1 a1 dc 0 ac 0
iprobe1 0 a1 dc 0 ac 0
vprobe2 b2 a2 dc 0 ac 0
iprobe2 0 a2 dc 0 ac 0
vprobe3 b3 a3 dc 0 ac 0
iprobe3 0 a3 dc 0 ac 0
vprobe4 b4 a4 dc 0 ac 0
iprobe4 0 a4 dc 0 ac 0
vprobe5 b5 a5 dc 0 ac 0
iprobe5 0 a5 dc 0 ac 0
vprobe6 b6 a6 dc 0 ac 0
iprobe6 0 a6 dc 0 ac 0

* reference units for the summing-node estimate
vunitref uref 0 0.6
vunit1 far1 uref dc 0 ac 1
xunit1 far1 uref vrefl 0 dawpa_unit wu=2u lu=615u
vunit2 far2 uref dc 0 ac 1
xunit2 far2 uref vrefl 0 dawpa_unit wu=1u lu=307.5u

cw1 a1 0 20f
cw2 a2 0 20f
cw3 a3 0 20f
cw4 a4 0 20f
cw5 a5 0 20f
cw6 a6 0 20f
cw7 n1 0 20f
cw8 n2 0 20f
cw9 n3 0 20f
cw10 n4 0 20f
cw11 n5 0 20f
cw12 h1 0 20f
cw13 h2 0 20f
cw14 h3 0 20f
cw15 h4 0 20f
cw16 h5 0 20f
cw17 h6 0 20f
cw18 l1 0 20f
cw19 l2 0 20f
cw20 l3 0 20f
cw21 l4 0 20f
cw22 l5 0 20f
cw23 l6 0 20f

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the six loops are independent, so each injection runs in all of them at once
foreach k 1 2 3 4 5 6
  alter @vprobe{$k}[acmag] = 1
end
ac dec 20 10k 3g
foreach k 1 2 3 4 5 6
  let tv = -v(a$k) / v(b$k)
  if $k = 1
    let beta = v(xstage1.xstage.sum) / v(b1)
    let yunit = -i(vunit1)
  else
    let beta = v(xstage{$k}.sum) / v(b$k)
    let yunit = -i(vunit2)
  end
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let beta_re = real(beta)
  let beta_im = imag(beta)
  let yunit_re = real(yunit)
  let yunit_im = imag(yunit)
  wrdata loop{$k}v.txt tv_re tv_im beta_re beta_im yunit_re yunit_im
end
foreach k 1 2 3 4 5 6
  alter @vprobe{$k}[acmag] = 0
  alter @iprobe{$k}[acmag] = 1
end
ac dec 20 10k 3g
foreach k 1 2 3 4 5 6
  let ib = -i(vprobe$k)
  let ti = -(1 - ib) / ib
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop{$k}i.txt ti_re ti_im
end
.endc
.end
