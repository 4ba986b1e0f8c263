DAWPA characterisation of the end-of-conversion block for the real-number model, one conversion

* supply ramps up first, with the run flop held clear, since the comparators have no reliable operating point
vdd vdd 0 pwl(0 0 100n {vdd})
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl 5
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh 5
vsoc soc 0 pwl(0 0 300n 0 301n {vdd} 351n {vdd} 352n 0)

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
xd5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=2u
xd6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=2u
xdf ibf ibf 0 0 sg13_lv_nmos w=2u l=2u

xeoc soc rst_n busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq vrefl vrefh ibe vdd 0 dawpa_eoc

* latch enables and wire on each freeze, wire and the logic's bridge on busy and eoc, as the eoc bench
cfz1 fz1 0 40f
cfz2 fz2 0 40f
cfz3 fz3 0 40f
cfz4 fz4 0 40f
cfz5 fz5 0 40f
cfz6 fz6 0 40f
cfzq fzq 0 40f
cbusy busy 0 40f
ceoc eoc 0 40f
cw1 ibe 0 20f

* steps stay under 0.5 ns, so that each delay resolves to a small part of a nanosecond
.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save soc busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq vdd
tran 0.5n 700n uic
wrdata characterise_eoc.txt v(soc) v(busy) v(eoc) v(fz1) v(fz2) v(fz3) v(fz4) v(fz5) v(fz6) v(fzq) v(vdd)
.endc
.end
