DAWPA end-of-conversion block under start-of-conversion sequences

* supply ramps up first, since the comparators have no reliable operating point
* the run flop is then forced set by charge pulses on its stored nodes while rst_n is low, and rst_n is released 30 ns later
vdd vdd 0 pwl(0 0 100n {vdd})
vrst rst_n 0 pwl(0 0 150n 0 151n {vdd})
iforce_master 0 xeoc.master pwl(0 0 110n 0 111n 200u 119n 200u 120n 0)
iforce_slave xeoc.slave 0 pwl(0 0 110n 0 111n 200u 119n 200u 120n 0)

* references behind a real source, a bond wire and a pad
vrefl vrefl_s 0 0.3
rrefl vrefl_s vrefl_r 200
lrefl vrefl_r vrefl 2n
cpadl vrefl 0 1p
vrefh vrefh_s 0 0.9
rrefh vrefh_s vrefh_r 200
lrefh vrefh_r vrefh 2n
cpadh vrefh 0 1p

xbias d1 d2 d3 d4 d5 d6 d7 ib vdd 0 dawpa_bias
xd1 d1 d1 0 0 sg13_lv_nmos w=2u l=2u
xd2 d2 d2 0 0 sg13_lv_nmos w=2u l=2u
xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=2u
xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=2u
xd5 d5 d5 0 0 sg13_lv_nmos w=2u l=2u
xd6 d6 d6 0 0 sg13_lv_nmos w=2u l=2u
xd7 d7 d7 0 0 sg13_lv_nmos w=2u l=2u

* timed edges: pulses of 2 and 20 ns, held high for 1 us, 10 ns pulses after gaps of 2, 10 and 30 ns,
* one edge in mid-conversion, then one conversion to arm the reactive edges below
vtimed timed 0 pwl(0 0
+ 800n 0 801n {vdd} 803n {vdd} 804n 0
+ 1300n 0 1301n {vdd} 1321n {vdd} 1322n 0
+ 1800n 0 1801n {vdd} 2801n {vdd} 2802n 0
+ 3000n 0 3001n {vdd} 3011n {vdd} 3012n 0
+ 3014n 0 3015n {vdd} 3025n {vdd} 3026n 0
+ 3036n 0 3037n {vdd} 3047n {vdd} 3048n 0
+ 3078n 0 3079n {vdd} 3089n {vdd} 3090n 0
+ 3200n 0 3201n {vdd} 3221n {vdd} 3222n 0
+ 3600n 0 3601n {vdd} 3621n {vdd} 3622n 0)

* reactive edges: 5 ns after busy falls in the first window, 1 ns after eoc rises in the second
vwindow1 window1 0 pwl(0 0 3600n 0 3601n 1 4050n 1 4051n 0)
vwindow2 window2 0 pwl(0 0 4050n 0 4051n 1 4500n 1 4501n 0)
aread [busy eoc window1 window2] [dbusy deoc dwindow1 dwindow2] reader
.model reader adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
abusy5 dbusy dbusy5 delay5
abusy25 dbusy dbusy25 delay25
aeoc1 deoc deoc1 delay1
.model delay5 d_buffer(rise_delay=5n fall_delay=5n)
.model delay25 d_buffer(rise_delay=25n fall_delay=25n)
.model delay1 d_buffer(rise_delay=1n fall_delay=1n)
aafter [~dbusy5 dbusy25 dwindow1] after and3
aduring [deoc1 dwindow2] during and2
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
aboth [after during] reactive or2
.model or2 d_or(rise_delay=1p fall_delay=1p)
adrive [reactive] [reactive_a] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
bsoc soc_s 0 v = max(v(timed), v(reactive_a))
rsoc soc_s soc 50

xeoc soc rst_n busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq vrefl vrefh ib vdd 0 dawpa_eoc
cfz1 fz1 0 40f
cfz2 fz2 0 40f
cfz3 fz3 0 40f
cfz4 fz4 0 40f
cfz5 fz5 0 40f
cfz6 fz6 0 40f
cfzq fzq 0 40f
ceoc eoc 0 20f
cbusy busy 0 20f

* logic in Icarus behind bridges, raw bits low
abridge_in [rst_n busy eoc] [d_rst_n d_busy d_eoc] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_rst_n d_busy d_eoc zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dawpa_logic.vvp"]
azero zero low
.model low d_pulldown
abridge_out [d_valid] [valid] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.option method=gear reltol=1e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vdd soc busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq valid vrefl
tran 2n 4600n 0 0.5n uic
wrdata eoc.txt v(vdd) v(soc) v(busy) v(eoc) v(fz1) v(fz2) v(fz3) v(fz4) v(fz5) v(fz6) v(fzq) v(valid) v(vrefl)
rusage totalcputime
.endc
.end
