.subckt dawpa_comparator inp inn out vbn vdd vss pair_width=24u pair_fingers=6 cross_width=4.8u cross_fingers=16

* tail
xm1 tail vbn vss vss sg13_lv_nmos w=2.4u l=2u                       ; 12 uA, 1.2 times the bias diode

* input pair
xm2 left inp tail vss sg13_lv_nmos w={pair_width} l=1u ng={pair_fingers} ; deep weak inversion, so hysteresis follows temperature with less spread
xm3 right inn tail vss sg13_lv_nmos w={pair_width} l=1u ng={pair_fingers} ; deep weak inversion, so hysteresis follows temperature with less spread

* hysteresis load
xm4 left left vdd vdd sg13_lv_pmos w=2.4u l=0.35u ng=8              ; low vsg keeps the pair saturated at 0.75 V
xm5 right right vdd vdd sg13_lv_pmos w=2.4u l=0.35u ng=8            ; low vsg keeps the pair saturated at 0.75 V
xm6 left right vdd vdd sg13_lv_pmos w={cross_width} l=0.35u ng={cross_fingers} ; 16 to 8 fingers centres the static band in its window
xm7 right left vdd vdd sg13_lv_pmos w={cross_width} l=0.35u ng={cross_fingers} ; 16 to 8 fingers centres the static band in its window

* swing clamp
* the clamp holds the off side of the load about 0.3 V below vdd, so a decision does not wait for that node to slew
* through a whole load threshold. Its gate comes from a replica so that it is off near the trip point, where any
* conductance between the two sides takes away hysteresis.
xm8 left clamp right vdd sg13_lv_pmos w=2u l=0.35u                  ; passes the cross current of the off side
xm9 replica replica vdd vdd sg13_lv_pmos w=38.4u l=0.35u ng=16      ; 16 times the load, sets the clamp margin
xm10 clamp clamp replica vdd sg13_lv_pmos w=2u l=0.35u              ; copy of the clamp
xm11 clamp vbn vss vss sg13_lv_nmos w=0.15u l=2u                    ; about 0.75 uA, smallest mirror

* output stage
xm12 stage left vdd vdd sg13_lv_pmos w=2.4u l=0.35u ng=8            ; copy of the load, slews the output
xm13 mirror right vdd vdd sg13_lv_pmos w=2.4u l=0.35u ng=8          ; copy of the load, slews the output
xm14 mirror mirror vss vss sg13_lv_nmos w=0.5u l=0.5u               ; small diode for a fast mirror node
xm15 stage mirror vss vss sg13_lv_nmos w=0.5u l=0.5u                ; matches the diode

* inverters
xm16 middle stage vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; small gate load on the output stage
xm17 middle stage vss vss sg13_lv_nmos w=0.5u l=0.13u               ; small gate load on the output stage
xm18 out middle vdd vdd sg13_lv_pmos w=2u l=0.13u                   ; drives the latch and its wire
xm19 out middle vss vss sg13_lv_nmos w=1u l=0.13u                   ; drives the latch and its wire

.ends dawpa_comparator
