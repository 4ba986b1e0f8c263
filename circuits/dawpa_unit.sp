.subckt dawpa_unit far sum well vss wu=2u lu=615u
* gate is PMOS only with its n-well on vrefl: at vcm an NMOS is off at ss_cold,
* and 0.3 V of forward body bias keeps the PMOS 0.2 V above threshold there
xr far mid vss rppd w={wu} l={lu}                  ; Ru 80 kOhm, under 8 uA at full scale
xg mid vss sum well sg13_lv_pmos w=12u l=0.3u     ; L at the knee of |Vth|, drop under Vov/10 at 8 uA
xc far sum cap_cmim w=18u l=18u                    ; Cu 0.49 pF, holds beta above the node pole
cw mid vss 5f
.ends
