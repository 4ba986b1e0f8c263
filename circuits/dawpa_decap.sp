.subckt dawpa_decap vrefl vcm vrefh vss

* mim on all three, since it keeps its value at any bias, supply and temperature
* 50 pF a reference behind its buffer, and a series resistor near the buffer's characteristic impedance, so that
* the buffer's rising impedance and the capacitor meet with no resonance peak; at 25 pF the peak reached 35 to 60 Ohm
xcl1 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF, bottom plate on the damping node
xcl2 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl3 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl4 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl5 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl6 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl7 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xcl8 vrefl dampl cap_cmim w=65u l=65u            ; 6.3 pF
xrl dampl vss vss rppd w=40u l=1.6u              ; 12 Ohm
xcc1 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF, bottom plate on the damping node
xcc2 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc3 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc4 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc5 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc6 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc7 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xcc8 vcm dampc cap_cmim w=65u l=65u              ; 6.3 pF
xrc dampc vss vss rppd w=40u l=1.6u              ; 12 Ohm
xch1 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF, bottom plate on the damping node
xch2 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch3 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch4 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch5 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch6 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch7 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xch8 vrefh damph cap_cmim w=65u l=65u            ; 6.3 pF
xrh damph vss vss rppd w=40u l=1.6u              ; 12 Ohm
cw1 dampl vss 5f
cw2 dampc vss 5f
cw3 damph vss 5f
.ends
