.subckt dawpa_unit far sum well vss wu=2u lu=76.64u
* gate is PMOS only with its n-well on vrefl: at vcm an NMOS is off at ss_cold,
* and 0.3 V of forward body bias keeps the PMOS 0.2 V above threshold there
xr1 far joint1 vss rppd w={wu} l={lu}              ; eight equal segments interleave in one row
xr2 joint1 joint2 vss rppd w={wu} l={lu}           ; segment
xr3 joint2 joint3 vss rppd w={wu} l={lu}           ; segment
xr4 joint3 joint4 vss rppd w={wu} l={lu}           ; segment
xr5 joint4 joint5 vss rppd w={wu} l={lu}           ; segment
xr6 joint5 joint6 vss rppd w={wu} l={lu}           ; segment
xr7 joint6 joint7 vss rppd w={wu} l={lu}           ; segment
xr8 joint7 mid vss rppd w={wu} l={lu}              ; Ru 80 kOhm with the end contacts, under 8 uA at full scale
xg mid vss sum well sg13_lv_pmos w=12u l=0.3u     ; L at the knee of |Vth|, drop under Vov/10 at 8 uA
xc far sum cap_cmim w=18u l=18u                    ; Cu 0.49 pF, holds beta above the node pole
.ends
