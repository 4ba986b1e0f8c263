.subckt dawpa_refbuf in out ib vdd vss sense=15 shunt=30 wsense=100u lsense=0.2u wshunt=80u lshunt=0.2u wshift=20u lshift=4u
* buffer for vcm and vrefh: a flipped voltage follower on a pmos that senses out, and a slow error amplifier
* that sets its gate so that out equals in; sense and shunt count tens of uA from the 10 uA bias line

* bias
xmbias pbias ib vss vss sg13_lv_nmos w=2u l=2u                          ; 10 uA copy of the bias line
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=5u l=0.5u                   ; diode for the pmos sources
xmslowbias slow ib vss vss sg13_lv_nmos w=2u l=2u                        ; 10 uA copy of the bias line
xmpslow slow slow vdd vdd sg13_lv_pmos w=8u l=2u                         ; long, so the error amplifier's currents match at unequal drains

* follower
xmsource out pbias vdd vdd sg13_lv_pmos w={5u*(sense+shunt)} l=0.5u ng={sense+shunt} ; lifts out, 0.18 V of headroom at 0.9 V and 1.08 V
xmsense fold gate out out sg13_lv_pmos w={wsense} l={lsense} ng={wsense/5u}    ; own well, weak inversion keeps its gate above vss at 0.6 V
xmsink fold ib vss vss sg13_lv_nmos w={2u*sense} l=2u ng={sense/5}    ; long for a high impedance at fold
xmshunt out fold vss vss sg13_lv_nmos w={wshunt} l={lshunt} ng={wshunt/5u}   ; low vgs at 0.6 V keeps the sensing pmos saturated
cw1 fold vss 5f
cw2 pbias vss 5f
cw10 slow vss 5f

* input filter, so that the kicks of the stages behind stay off the pin and the board's wiring
xrfilter in filtered vss rppd w=1u l=77u                                 ; 20 kOhm
xcfilter filtered vss cap_cmim w=36u l=36u                               ; 2 pF, 40 ns
cw11 filtered vss 5f

* level shift of in and out by one nmos gate voltage, down to 0.1 to 0.4 V for a pmos pair
xmshiftin vdd filtered shiftin vss sg13_lv_nmos w={wshift} l={lshift}          ; matched pair, the pin carries only a gate current
xmshiftout vdd out shiftout vss sg13_lv_nmos w={wshift} l={lshift}       ; matched pair
xmshiftinsink shiftin ib vss vss sg13_lv_nmos w=1u l=2u                  ; 5 uA
xmshiftoutsink shiftout ib vss vss sg13_lv_nmos w=1u l=2u                ; 5 uA
cw3 shiftin vss 5f
cw4 shiftout vss 5f

* error amplifier, in on the output side
xmtail tail slow vdd vdd sg13_lv_pmos w=4u l=2u                         ; 5 uA
xmpairout mirror shiftout tail tail sg13_lv_pmos w=10u l=4u ng=2        ; area for a small offset
xmpairin first shiftin tail tail sg13_lv_pmos w=10u l=4u ng=2           ; area for a small offset
xmmirror mirror mirror vss vss sg13_lv_nmos w=4u l=4u                      ; mirror load
xmmirrorout first mirror vss vss sg13_lv_nmos w=4u l=4u                    ; mirror load
xmsecond second first vss vss sg13_lv_nmos w=8u l=4u ng=2               ; twice the mirror at twice its current, no systematic offset
xmsecondload second slow vdd vdd sg13_lv_pmos w=4u l=2u                 ; 5 uA
xrzero first zero vss rppd w=1u l=80u                                   ; about 20 kOhm, moves the right-half-plane zero
xcmiller zero second cap_cmim w=26u l=26u                               ; 1 pF, loop at 1 to 5 MHz, far below the follower's
cw5 tail vss 5f
cw6 mirror vss 5f
cw7 first vss 5f
cw8 second vss 5f
cw9 zero vss 5f

* gate driver: a source follower lets the gate reach 0.05 V at 0.6 V and ss_cold
xmdriver vdd second gate vss sg13_lv_nmos w=20u l=0.5u ng=4              ; 2 kOhm, with the gate capacitor holds the gate against the sensing pmos
xmdriversink gate ib vss vss sg13_lv_nmos w=6u l=2u ng=3                ; 30 uA
xcgate gate vss cap_cmim w=45u l=45u                                    ; 3 pF, a smaller one let the driver ring with the gate near 80 MHz
.ends
