.subckt dawpa_stage1 vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss
* full-size amplifier, and 2 um units for ratio matching
xstage vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss dawpa_stage scale=1.5 wu=2u lu=615u
.ends
