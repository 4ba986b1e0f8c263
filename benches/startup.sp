DAWPA bias start-up from supply ramps of 1 us and 100 us

.include $ROOT/circuits/dawpa_bias.sp

* one generator for each ramp, each loaded by the eight block diodes
vfast vdd_fast 0 pwl(0 0 1u {vdd})
xfast sense_fast b2 b3 b4 b5 b6 bf be vdd_fast 0 dawpa_bias
vslow vdd_slow 0 pwl(0 0 100u {vdd})
xslow sense_slow c2 c3 c4 c5 c6 cf ce vdd_slow 0 dawpa_bias

vmf sense_fast d1 0
vms sense_slow e1 0
xdf1 d1 d1 0 0 sg13_lv_nmos w=2u l=2u
xdf2 b2 b2 0 0 sg13_lv_nmos w=2u l=2u
xdf3 b3 b3 0 0 sg13_lv_nmos w=2u l=2u
xdf4 b4 b4 0 0 sg13_lv_nmos w=2u l=2u
xdf5 b5 b5 0 0 sg13_lv_nmos w=2u l=2u
xdf6 b6 b6 0 0 sg13_lv_nmos w=2u l=2u
xdf7 bf bf 0 0 sg13_lv_nmos w=2u l=2u
xdf8 be be 0 0 sg13_lv_nmos w=2u l=2u
xds1 e1 e1 0 0 sg13_lv_nmos w=2u l=2u
xds2 c2 c2 0 0 sg13_lv_nmos w=2u l=2u
xds3 c3 c3 0 0 sg13_lv_nmos w=2u l=2u
xds4 c4 c4 0 0 sg13_lv_nmos w=2u l=2u
xds5 c5 c5 0 0 sg13_lv_nmos w=2u l=2u
xds6 c6 c6 0 0 sg13_lv_nmos w=2u l=2u
xds7 cf cf 0 0 sg13_lv_nmos w=2u l=2u
xds8 ce ce 0 0 sg13_lv_nmos w=2u l=2u
.ic v(xfast.vbn)=0 v(xfast.vbp)=0 v(xslow.vbn)=0 v(xslow.vbp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vmf) i(vms)
tran 10n 130u uic
wrdata startup.txt i(vmf) i(vms)
rusage totalcputime
.endc
.end
