.subckt dawpa_stage vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss scale=1 wu=1u lu=38.2u ls=62u

* bias reference, 10 uA from the generator
xmref ib ib vss vss sg13_lv_nmos w=2u l=2u

* amplifier, non-inverting input on vcm
xamp vcm sum out ib vdd vss dawpa_opamp scale={scale}

* two input units, one feedback, one to the dac
xui1 vin sum vrefl vss dawpa_unit wu={wu} lu={lu}
xui2 vin sum vrefl vss dawpa_unit wu={wu} lu={lu}
xuf fb sum vrefl vss dawpa_unit wu={wu} lu={lu}
xud dac sum vrefl vss dawpa_unit wu={wu} lu={lu}

* shunt of Ru Cu/Cp with no lead capacitor, so beta stays flat above the units' corner
xrs1 sum shunt1 vss rppd w={wu} l={ls}             ; four unit segments in the unit row
xrs2 shunt1 shunt2 vss rppd w={wu} l={ls}          ; segment
xrs3 shunt2 shunt3 vss rppd w={wu} l={ls}          ; segment
xrs4 shunt3 vcm vss rppd w={wu} l={ls}             ; ls from the measured Cp, recompute after extraction

* comparators at 0.675 and 0.525 V
xch vin vth hraw ib vdd vss dawpa_comparator
xcl vin vtl lraw ib vdd vss dawpa_comparator

* freeze latches
xlh hraw fz h hb vdd vss dawpa_latch
xll lraw fz l lb vdd vss dawpa_latch

* dac: vrefl for h, vcm for l and not h, vrefh for neither
xmux h hb l lb dac vrefl vcm vrefh vdd vss dawpa_mux
.ends
