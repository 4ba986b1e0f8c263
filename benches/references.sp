DAWPA references behind a board source, idle chain and a short staircase with raw bits

.include $ROOT/circuits/dawpa_adc.sp
.param lsb = {0.6/256}

* supply ramps up first, since the chain has no reliable operating point
vdd vdd 0 pwl(0 0 100n {vdd})

* every reference pin through rsource and 2 nH of board and bond wire, with a 1 pF pad
* the dac pins drive only the reference buffers, whose outputs the stages take
.param rsource = 50
vrefl vrefl_s 0 0.3
vvcm vcm_s 0 0.6
vrefh vrefh_s 0 0.9
rrefl vrefl_s vrefl_b {rsource}
lrefl vrefl_b vrefl 2n
cpadl vrefl 0 1p
rvcm vcm_s vcm_b {rsource}
lvcm vcm_b vcm 2n
cpadc vcm 0 1p
rrefh vrefh_s vrefh_b {rsource}
lrefh vrefh_b vrefh 2n
cpadh vrefh 0 1p
rrefll vrefl_s vrefl_lad_b {rsource}
lrefll vrefl_lad_b vrefl_lad 2n
cpadll vrefl_lad 0 1p
rrefhl vrefh_s vrefh_lad_b {rsource}
lrefhl vrefh_lad_b vrefh_lad 2n
cpadhl vrefh_lad 0 1p

* 0.8 V held through the idle window (stage 1 at d = +1, stage 2's input near its lower trip),
* then steps to codes 160 and 96 beside stage 1's trips at 0.675 and 0.525 V, and to code 40
vin vin_s 0 pwl(0 0.8
+ 1500n 0.8 1501n {0.3+160.5*lsb}
+ 1900n {0.3+160.5*lsb} 1901n {0.3+96.5*lsb}
+ 2300n {0.3+96.5*lsb} 2301n {0.3+40.5*lsb} )
* vin source as the datasheet states it, at most 50 Ohm with at least 20 pF at the pin
rin vin_s vin 50
cvin vin 0 20p

* idle from 900 to 1100 ns, then a start 10 ns after every step; the reference buffers and the stages settle
* from the supply ramp until about 780 ns at ss_hot, so an earlier window counted start-up edges
vsoc soc 0 pwl(0 0 1100n 0 1101n {vdd} 1151n {vdd} 1152n 0
+ 1510n 0 1511n {vdd} 1561n {vdd} 1562n 0
+ 1910n 0 1911n {vdd} 1961n {vdd} 1962n 0
+ 2310n 0 2311n {vdd} 2361n {vdd} 2362n 0)
vrst rst_n 0 pwl(0 0 100n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})

xadc vin vrefl vcm vrefh vrefl_lad vrefh_lad soc rst_n busy eoc h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3 vdd 0 dawpa_adc
cload_busy busy 0 20f
cload_eoc eoc 0 20f

* no logic model in the deck, so the transient keeps the default trtol
* the latches are open in idle, so h and l show every comparator edge there, under the same names
* whether stage 1 is drawn or not
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd vin xadc.vrefl_buffered xadc.vcm_buffered xadc.vrefh_buffered vrefl_lad busy eoc
+ h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3
+ xadc.fz1 xadc.fz2 xadc.fz3 xadc.fz4 xadc.fz5 xadc.fz6 xadc.fzq
tran 2n 2700n uic
wrdata references.txt v(vdd) v(vin) v(xadc.vrefl_buffered) v(xadc.vcm_buffered) v(xadc.vrefh_buffered) v(vrefl_lad) v(busy) v(eoc)
+ v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(q1) v(q2) v(q3)
+ v(xadc.fz1) v(xadc.fz2) v(xadc.fz3) v(xadc.fz4) v(xadc.fz5) v(xadc.fz6) v(xadc.fzq)
rusage totalcputime
.endc
.end
