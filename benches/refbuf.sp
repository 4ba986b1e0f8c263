DAWPA reference buffers with their decoupling: output impedance, 0.35 pC charge steps and dc error

* every pin through 200 Ohm and 2 nH of board and bond wire with a 1 pF pad, as in the reference bench
vdd vdd 0 {vdd}
* the buffers on a supply of their own, so that their power reads apart from the bias generator's
vbuffers buffers 0 {vdd}
vrefl vrefl_s 0 0.3
vvcm vcm_s 0 0.6
vrefh vrefh_s 0 0.9
rrefl vrefl_s vrefl_b 200
lrefl vrefl_b vrefl 2n
cpadl vrefl 0 1p
rvcm vcm_s vcm_b 200
lvcm vcm_b vcm 2n
cpadc vcm 0 1p
rrefh vrefh_s vrefh_b 200
lrefh vrefh_b vrefh 2n
cpadh vrefh 0 1p

* the bias generator with the flash's reference diode on the line that the buffers mirror
xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd 0 dawpa_bias
xmref ibf ibf 0 0 sg13_lv_nmos w=2u l=2u

xbuffer_low vrefl low ibf buffers 0 dawpa_refbuf_low
xbuffer_mid vcm mid ibf buffers 0 dawpa_refbuf
xbuffer_high vrefh high ibf buffers 0 dawpa_refbuf sense=15 shunt=27 wsense=75u lsense=0.3u wshunt=27u lshunt=0.13u wshift=4u lshift=4u
xdecap low mid high 0 dawpa_decap

* a dac flip as 0.35 pC in 1 ns, drawn from each output at 200 ns and returned at 400 ns
* (0.35 mA for 0.8 ns with 0.2 ns edges); ac 1 on one output at a time for its impedance
istepl low 0 dc 0 ac 1 pwl(0 0 200n 0 200.2n 350u 201n 350u 201.2n 0 400n 0 400.2n -350u 401n -350u 401.2n 0)
istepc mid 0 dc 0 ac 0 pwl(0 0 200n 0 200.2n 350u 201n 350u 201.2n 0 400n 0 400.2n -350u 401n -350u 401.2n 0)
isteph high 0 dc 0 ac 0 pwl(0 0 200n 0 200.2n 350u 201n 350u 201.2n 0 400n 0 400.2n -350u 401n -350u 401.2n 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vrefl vcm vrefh low mid high buffers vbuffers#branch

* dc error, output minus pin, and the power of the three buffers
op
let dc_error_low_mv = 1000*(v(low)-v(vrefl))
let dc_error_mid_mv = 1000*(v(mid)-v(vcm))
let dc_error_high_mv = 1000*(v(high)-v(vrefh))
let buffer_power_mw = -1e3*i(vbuffers)*v(buffers)
print dc_error_low_mv dc_error_mid_mv dc_error_high_mv buffer_power_mw

* output impedance from 1 kHz to 1 GHz: the largest below 100 MHz, and the largest anywhere with its frequency
ac dec 40 1k 1g
let z = mag(v(low))
meas ac z_low_100mhz_ohm max z from=1k to=100meg
meas ac z_low_max_ohm max z
alter @istepl[acmag]=0
alter @istepc[acmag]=1
ac dec 40 1k 1g
let z = mag(v(mid))
meas ac z_mid_100mhz_ohm max z from=1k to=100meg
meas ac z_mid_max_ohm max z
alter @istepc[acmag]=0
alter @isteph[acmag]=1
ac dec 40 1k 1g
let z = mag(v(high))
meas ac z_high_100mhz_ohm max z from=1k to=100meg
meas ac z_high_max_ohm max z

* charge steps: each output against its level just before the step, the largest excursion and the last time
* it is more than 0.5 mV away from that level, counted from the step
tran 0.05n 600n 0 0.05n
wrdata refbuf.txt v(low) v(mid) v(high)
meas tran before_sink_low find v(low) at=199n
meas tran before_source_low find v(low) at=399n
let error = abs(v(low)-before_sink_low)
meas tran sink_low_mv max error from=200n to=260n
meas tran sink_low_settle_ns when error=0.5m cross=last from=200n to=380n
let error = abs(v(low)-before_source_low)
meas tran source_low_mv max error from=400n to=460n
meas tran source_low_settle_ns when error=0.5m cross=last from=400n to=590n
meas tran before_sink_mid find v(mid) at=199n
meas tran before_source_mid find v(mid) at=399n
let error = abs(v(mid)-before_sink_mid)
meas tran sink_mid_mv max error from=200n to=260n
meas tran sink_mid_settle_ns when error=0.5m cross=last from=200n to=380n
let error = abs(v(mid)-before_source_mid)
meas tran source_mid_mv max error from=400n to=460n
meas tran source_mid_settle_ns when error=0.5m cross=last from=400n to=590n
meas tran before_sink_high find v(high) at=199n
meas tran before_source_high find v(high) at=399n
let error = abs(v(high)-before_sink_high)
meas tran sink_high_mv max error from=200n to=260n
meas tran sink_high_settle_ns when error=0.5m cross=last from=200n to=380n
let error = abs(v(high)-before_source_high)
meas tran source_high_mv max error from=400n to=460n
meas tran source_high_settle_ns when error=0.5m cross=last from=400n to=590n
let step_low_sink_mv = 1000*sink_low_mv
let step_low_sink_ns = 1e9*sink_low_settle_ns-200
let step_low_source_mv = 1000*source_low_mv
let step_low_source_ns = 1e9*source_low_settle_ns-400
let step_mid_sink_mv = 1000*sink_mid_mv
let step_mid_sink_ns = 1e9*sink_mid_settle_ns-200
let step_mid_source_mv = 1000*source_mid_mv
let step_mid_source_ns = 1e9*source_mid_settle_ns-400
let step_high_sink_mv = 1000*sink_high_mv
let step_high_sink_ns = 1e9*sink_high_settle_ns-200
let step_high_source_mv = 1000*source_high_mv
let step_high_source_ns = 1e9*source_high_settle_ns-400
print step_low_sink_mv step_low_sink_ns step_low_source_mv step_low_source_ns
print step_mid_sink_mv step_mid_sink_ns step_mid_source_mv step_mid_source_ns
print step_high_sink_mv step_high_sink_ns step_high_source_mv step_high_source_ns
rusage totalcputime
.endc
.end
