.subckt dawpa_stage1 vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss
* full-size amplifier, and 2 um units for ratio matching
* shunt of 34 kOhm from the extracted summing node, 1.08 pF against a Cu of 0.47 pF
xstage vin out fb vrefl vcm vrefh vth vtl fz h l ib vdd vss dawpa_stage scale=1.5 wu=2u lu=76.64u ls=66u
.ends
