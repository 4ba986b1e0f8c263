DAWPA loop gain of stage 1, of stage 2 for stages 2 to 5, and of stage 6, Tian probe at each op-amp output

vdd vdd 0 {vdd}
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
* 20 mV above mid-range, so no comparator of the stages, the loads or the flash sits inside its hysteresis
vin vin_s 0 0.62
rin vin_s vin 10
vfz fz 0 0

xbias_loop ib1 ib2 ib3 ib4 ib5 ib6 ibx1 ibx2 vdd 0 dawpa_bias
xbias_load jb2 jb3 jb4 jb5 jb6 jbf jbx1 jbx2 vdd 0 dawpa_bias
xladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 0 dawpa_ladder
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xdx1 ibx1 ibx1 0 0 sg13_lv_nmos w=2u l=2u
xdx2 ibx2 ibx2 0 0 sg13_lv_nmos w=2u l=2u
xdj4 jb4 jb4 0 0 sg13_lv_nmos w=2u l=2u
xdj5 jb5 jb5 0 0 sg13_lv_nmos w=2u l=2u
xdj6 jb6 jb6 0 0 sg13_lv_nmos w=2u l=2u
xdx3 jbx1 jbx1 0 0 sg13_lv_nmos w=2u l=2u
xdx4 jbx2 jbx2 0 0 sg13_lv_nmos w=2u l=2u

* each stage at mid-range with its next stage as load, loop broken between op-amp output and feedback unit
* stages 2 to 5 are one circuit with one load, so stage 2 stands for them
xstage1 vin a1 b1 vrefl vcm vrefh t675 t525 fz h1 l1 ib1 vdd 0 dawpa_stage1
xnext1 a1 n1 n1 vrefl vcm vrefh t675 t525 fz g1 m1 jb2 vdd 0 dawpa_stage
xstage2 vin a2 b2 vrefl vcm vrefh t675 t525 fz h2 l2 ib2 vdd 0 dawpa_stage
xnext2 a2 n2 n2 vrefl vcm vrefh t675 t525 fz g2 m2 jb3 vdd 0 dawpa_stage
xstage6 vin a6 b6 vrefl vcm vrefh t675 t525 fz h6 l6 ib6 vdd 0 dawpa_stage
xnext6 a6 t450 t600 t750 fz q1 q2 q3 jbf vdd 0 dawpa_flash
* the load stages end on an ideal 0.6 V, so their output current does not move vcm
vload vload 0 0.6
rload1 n1 vload 40k
rload2 n2 vload 40k

vprobe1 b1 a1 dc 0 ac 0
iprobe1 0 a1 dc 0 ac 0
vprobe2 b2 a2 dc 0 ac 0
iprobe2 0 a2 dc 0 ac 0
vprobe6 b6 a6 dc 0 ac 0
iprobe6 0 a6 dc 0 ac 0

* reference units, admittance into a summing node held at vcm
vsum1 sum1 0 0.6
vunit1 far1 0 dc 0.6 ac 1
xunit1 far1 sum1 vrefl 0 dawpa_unit wu=2u lu=76.64u
vsum2 sum2 0 0.6
vunit2 far2 0 dc 0.6 ac 1
xunit2 far2 sum2 vrefl 0 dawpa_unit wu=1u lu=38.2u

cw1 a1 0 20f
cw2 a2 0 20f
cw3 a6 0 20f
cw4 n1 0 20f
cw5 n2 0 20f
cw6 h1 0 20f
cw7 h2 0 20f
cw8 h6 0 20f
cw9 l1 0 20f
cw10 l2 0 20f
cw11 l6 0 20f

* start the operating point in the state for vin = 0.62 V, l high and h low in every stage, because gmin and
* source stepping stop in the comparators' positive feedback, the latches and the op-amps' cascode bias loops
.nodeset v(xstage1.xstage.xamp.fold_l)={vdd-0.18} v(xstage1.xstage.xamp.fold_r)={vdd-0.18} v(xstage1.xstage.xamp.pc_top)={vdd-0.5} v(xstage1.xstage.xamp.nc_gate)=0.46
+ v(xstage1.xstage.xch.left)={vdd-0.27} v(xstage1.xstage.xch.right)={vdd-0.54} v(xstage1.xstage.xcl.left)={vdd-0.54} v(xstage1.xstage.xcl.right)={vdd-0.27}
+ v(xstage1.xstage.hraw)=0 v(xstage1.xstage.xlh.x)=0 v(xstage1.xstage.xlh.y)={vdd} v(xstage1.xstage.xlh.xf)=0 v(h1)=0 v(xstage1.xstage.hb)={vdd}
+ v(xstage1.xstage.lraw)={vdd} v(xstage1.xstage.xll.x)={vdd} v(xstage1.xstage.xll.y)=0 v(xstage1.xstage.xll.xf)={vdd} v(l1)={vdd} v(xstage1.xstage.lb)=0
.nodeset v(xnext1.xamp.fold_l)={vdd-0.18} v(xnext1.xamp.fold_r)={vdd-0.18} v(xnext1.xamp.pc_top)={vdd-0.5} v(xnext1.xamp.nc_gate)=0.46
+ v(xnext1.xch.left)={vdd-0.27} v(xnext1.xch.right)={vdd-0.54} v(xnext1.xcl.left)={vdd-0.54} v(xnext1.xcl.right)={vdd-0.27}
+ v(xnext1.hraw)=0 v(xnext1.xlh.x)=0 v(xnext1.xlh.y)={vdd} v(xnext1.xlh.xf)=0 v(g1)=0 v(xnext1.hb)={vdd}
+ v(xnext1.lraw)={vdd} v(xnext1.xll.x)={vdd} v(xnext1.xll.y)=0 v(xnext1.xll.xf)={vdd} v(m1)={vdd} v(xnext1.lb)=0
.nodeset v(xstage2.xamp.fold_l)={vdd-0.18} v(xstage2.xamp.fold_r)={vdd-0.18} v(xstage2.xamp.pc_top)={vdd-0.5} v(xstage2.xamp.nc_gate)=0.46
+ v(xstage2.xch.left)={vdd-0.27} v(xstage2.xch.right)={vdd-0.54} v(xstage2.xcl.left)={vdd-0.54} v(xstage2.xcl.right)={vdd-0.27}
+ v(xstage2.hraw)=0 v(xstage2.xlh.x)=0 v(xstage2.xlh.y)={vdd} v(xstage2.xlh.xf)=0 v(h2)=0 v(xstage2.hb)={vdd}
+ v(xstage2.lraw)={vdd} v(xstage2.xll.x)={vdd} v(xstage2.xll.y)=0 v(xstage2.xll.xf)={vdd} v(l2)={vdd} v(xstage2.lb)=0
.nodeset v(xnext2.xamp.fold_l)={vdd-0.18} v(xnext2.xamp.fold_r)={vdd-0.18} v(xnext2.xamp.pc_top)={vdd-0.5} v(xnext2.xamp.nc_gate)=0.46
+ v(xnext2.xch.left)={vdd-0.27} v(xnext2.xch.right)={vdd-0.54} v(xnext2.xcl.left)={vdd-0.54} v(xnext2.xcl.right)={vdd-0.27}
+ v(xnext2.hraw)=0 v(xnext2.xlh.x)=0 v(xnext2.xlh.y)={vdd} v(xnext2.xlh.xf)=0 v(g2)=0 v(xnext2.hb)={vdd}
+ v(xnext2.lraw)={vdd} v(xnext2.xll.x)={vdd} v(xnext2.xll.y)=0 v(xnext2.xll.xf)={vdd} v(m2)={vdd} v(xnext2.lb)=0
.nodeset v(xstage6.xamp.fold_l)={vdd-0.18} v(xstage6.xamp.fold_r)={vdd-0.18} v(xstage6.xamp.pc_top)={vdd-0.5} v(xstage6.xamp.nc_gate)=0.46
+ v(xstage6.xch.left)={vdd-0.27} v(xstage6.xch.right)={vdd-0.54} v(xstage6.xcl.left)={vdd-0.54} v(xstage6.xcl.right)={vdd-0.27}
+ v(xstage6.hraw)=0 v(xstage6.xlh.x)=0 v(xstage6.xlh.y)={vdd} v(xstage6.xlh.xf)=0 v(h6)=0 v(xstage6.hb)={vdd}
+ v(xstage6.lraw)={vdd} v(xstage6.xll.x)={vdd} v(xstage6.xll.y)=0 v(xstage6.xll.xf)={vdd} v(l6)={vdd} v(xstage6.lb)=0
* the flash at 0.56 V sets q1 only
.nodeset v(xnext6.xc1.left)={vdd-0.54} v(xnext6.xc1.right)={vdd-0.27} v(xnext6.r1)={vdd}
+ v(xnext6.xl1.x)={vdd} v(xnext6.xl1.y)=0 v(xnext6.xl1.xf)={vdd} v(q1)={vdd}
+ v(xnext6.xc2.left)={vdd-0.27} v(xnext6.xc2.right)={vdd-0.54} v(xnext6.r2)=0
+ v(xnext6.xl2.x)=0 v(xnext6.xl2.y)={vdd} v(xnext6.xl2.xf)=0 v(q2)=0
+ v(xnext6.xc3.left)={vdd-0.27} v(xnext6.xc3.right)={vdd-0.54} v(xnext6.r3)=0
+ v(xnext6.xl3.x)=0 v(xnext6.xl3.y)={vdd} v(xnext6.xl3.xf)=0 v(q3)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* gmin stepping fails at every corner, so skip it, and where op and source stepping fail, fall back to a
* settled transient with a 1 us supply ramp
optran 1 0 1 1n 3u 1u
save v(a1) v(a2) v(a6) v(b1) v(b2) v(b6) v(vcm) v(xstage1.xstage.sum) v(xstage2.sum) v(xstage6.sum) i(vsum1) i(vsum2) i(vprobe1) i(vprobe2) i(vprobe6)
op
let output1 = v(a1)
let output2 = v(a2)
let output6 = v(a6)
let summing1 = v(xstage1.xstage.sum)
let summing2 = v(xstage2.sum)
let summing6 = v(xstage6.sum)
echo "output_v = $&output1"
echo "summing_node_v = $&summing1"
echo "output_v = $&output2"
echo "summing_node_v = $&summing2"
echo "output_v = $&output6"
echo "summing_node_v = $&summing6"
* the loops are independent, so each injection runs in all of them at once
foreach k 1 2 6
  alter @vprobe{$k}[acmag] = 1
end
ac dec 20 10k 3g
foreach k 1 2 6
  let tv = -v(a$k) / v(b$k)
  if $k = 1
    let beta = (v(xstage1.xstage.sum) - v(vcm)) / (v(b1) - v(vcm))
    let yunit = i(vsum1)
  else
    let beta = (v(xstage{$k}.sum) - v(vcm)) / (v(b$k) - v(vcm))
    let yunit = i(vsum2)
  end
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let beta_re = real(beta)
  let beta_im = imag(beta)
  let yunit_re = real(yunit)
  let yunit_im = imag(yunit)
  wrdata loop{$k}v.txt tv_re tv_im beta_re beta_im yunit_re yunit_im
end
foreach k 1 2 6
  alter @vprobe{$k}[acmag] = 0
  alter @iprobe{$k}[acmag] = 1
end
ac dec 20 10k 3g
foreach k 1 2 6
  * ib flows into the feedback side and 1 - ib into the op-amp output
  let ib = -i(vprobe$k)
  let ti = (1 - ib) / ib
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop{$k}i.txt ti_re ti_im
end
rusage totalcputime
.endc
.end
