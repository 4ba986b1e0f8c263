.subckt dawpa_ladder vrefl vrefh t375 t450 t525 t600 t675 t750 t825 vss
* 5 kOhm a step, 15 uA from the references
xr1 vrefl t375 vss rppd w=2u l=37u
xr2 t375 t450 vss rppd w=2u l=37u
xr3 t450 t525 vss rppd w=2u l=37u
xr4 t525 t600 vss rppd w=2u l=37u
xr5 t600 t675 vss rppd w=2u l=37u
xr6 t675 t750 vss rppd w=2u l=37u
xr7 t750 t825 vss rppd w=2u l=37u
xr8 t825 vrefh vss rppd w=2u l=37u

* taps that set thresholds, held against comparator kick
xc1 t450 vss cap_cmim w=18u l=18u
xc2 t525 vss cap_cmim w=18u l=18u
xc3 t600 vss cap_cmim w=18u l=18u
xc4 t675 vss cap_cmim w=18u l=18u
xc5 t750 vss cap_cmim w=18u l=18u
.ends
