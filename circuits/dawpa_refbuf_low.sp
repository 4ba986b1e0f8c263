.subckt dawpa_refbuf_low in out ib vdd vss sense=15 shunt=30 wsense=30u lsense=0.3u wshunt=30u lshunt=0.13u
* buffer for vrefl: the same follower on an nmos that senses out, whose gate sits near 0.8 V, and an error
* amplifier with a pmos pair at 0.3 V that needs no level shift

* bias
xmbias pbias ib vss vss sg13_lv_nmos w=2u l=2u                          ; 10 uA copy of the bias line
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=5u l=0.5u                   ; diode for the pmos sources
xmslowbias slow ib vss vss sg13_lv_nmos w=2u l=2u                        ; 10 uA copy of the bias line
xmpslow slow slow vdd vdd sg13_lv_pmos w=8u l=2u                         ; long, so the error amplifier's currents match at unequal drains

* follower
xmsource out pbias vdd vdd sg13_lv_pmos w={5u*(shunt-sense)} l=0.5u ng={shunt-sense} ; the sensing current also flows into out
xmfeed fold pbias vdd vdd sg13_lv_pmos w={5u*sense} l=0.5u ng={sense}   ; current into fold
xmsense fold gate out vss sg13_lv_nmos w={wsense} l={lsense} ng={wsense/5u}     ; drain 0.25 V above out
xmshunt out fold vss vss sg13_lv_nmos w={wshunt} l={lshunt} ng={wshunt/5u}   ; short for a small gate capacitance at fold
cw1 fold vss 5f
cw2 pbias vss 5f
cw10 slow vss 5f

* input filter, so that the pair's kicks stay off the pin and the board's wiring
xrfilter in filtered vss rppd w=1u l=77u                                 ; 20 kOhm
xcfilter filtered vss cap_cmim w=36u l=36u                               ; 2 pF, 40 ns
cw8 filtered vss 5f

* error amplifier, in on the output side
xmtail tail slow vdd vdd sg13_lv_pmos w=4u l=2u                         ; 5 uA
xmpairout mirror out tail tail sg13_lv_pmos w=10u l=4u ng=2             ; area for a small offset
xmpairin first filtered tail tail sg13_lv_pmos w=10u l=4u ng=2                ; area for a small offset
xmmirror mirror mirror vss vss sg13_lv_nmos w=8u l=4u ng=2                 ; mirror load
xmmirrorout first mirror vss vss sg13_lv_nmos w=8u l=4u ng=2               ; mirror load
xmsecond second first vss vss sg13_lv_nmos w=16u l=4u ng=4              ; twice the mirror at twice its current, no systematic offset
xmsecondload second slow vdd vdd sg13_lv_pmos w=4u l=2u                 ; 5 uA
xrzero first zero vss rppd w=1u l=80u                                   ; about 20 kOhm, moves the right-half-plane zero
xcmiller zero second cap_cmim w=26u l=26u                               ; 1 pF, loop at 1 to 5 MHz, far below the follower's
cw3 tail vss 5f
cw4 mirror vss 5f
cw5 first vss 5f
cw6 second vss 5f
cw7 zero vss 5f

* gate driver
xmdriver vss second gate gate sg13_lv_pmos w=40u l=0.5u ng=8             ; own well, so second sits high enough for the stage above
xmdriversource gate pbias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3        ; 30 uA
xcgate gate vss cap_cmim w=45u l=45u                                    ; 3 pF, a smaller one let the driver ring with the gate near 80 MHz
.ends
