.subckt dawpa_decap vrefl vcm vrefh vss

* mim on all three, since it keeps its value at any bias, supply and temperature
* 25 pF a reference: a 0.35 pC dac flip moves it 14 mV, and the residual at the next freeze, 21 ns on,
* is (Q/C) exp(-t/RC), 0.2 mV behind 200 Ohm; a larger capacitor recovers more slowly
xcl1 vrefl vss cap_cmim w=65u l=65u              ; 6.3 pF, bottom plate on vss
xcl2 vrefl vss cap_cmim w=65u l=65u              ; 6.3 pF
xcl3 vrefl vss cap_cmim w=65u l=65u              ; 6.3 pF
xcl4 vrefl vss cap_cmim w=65u l=65u              ; 6.3 pF
xcc1 vcm vss cap_cmim w=65u l=65u                ; 6.3 pF, bottom plate on vss
xcc2 vcm vss cap_cmim w=65u l=65u                ; 6.3 pF
xcc3 vcm vss cap_cmim w=65u l=65u                ; 6.3 pF
xcc4 vcm vss cap_cmim w=65u l=65u                ; 6.3 pF
xch1 vrefh vss cap_cmim w=65u l=65u              ; 6.3 pF, bottom plate on vss
xch2 vrefh vss cap_cmim w=65u l=65u              ; 6.3 pF
xch3 vrefh vss cap_cmim w=65u l=65u              ; 6.3 pF
xch4 vrefh vss cap_cmim w=65u l=65u              ; 6.3 pF
.ends
