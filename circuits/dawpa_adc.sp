.subckt dawpa_adc vin vrefl vcm vrefh vrefl_lad vrefh_lad soc rst_n busy eoc h1 h2 h3 h4 h5 h6 l1 l2 l3 l4 l5 l6 q1 q2 q3 vdd vss

xbias ib1 ib2 ib3 ib4 ib5 ib6 ibf ibe vdd vss dawpa_bias
* the ladder, the eoc divider and the ramp string take their own reference pins
xladder vrefl_lad vrefh_lad t375 t450 t525 t600 t675 t750 t825 vss dawpa_ladder

xstage1 vin r1 r1 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz1 h1 l1 ib1 vdd vss dawpa_stage1
xstage2 r1 r2 r2 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz2 h2 l2 ib2 vdd vss dawpa_stage
xstage3 r2 r3 r3 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz3 h3 l3 ib3 vdd vss dawpa_stage
xstage4 r3 r4 r4 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz4 h4 l4 ib4 vdd vss dawpa_stage
xstage5 r4 r5 r5 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz5 h5 l5 ib5 vdd vss dawpa_stage
xstage6 r5 r6 r6 vrefl_buffered vcm_buffered vrefh_buffered t675 t525 fz6 h6 l6 ib6 vdd vss dawpa_stage
xflash r6 t450 t600 t750 fzq q1 q2 q3 ibf vdd vss dawpa_flash
xeoc soc rst_n busy eoc fz1 fz2 fz3 fz4 fz5 fz6 fzq vrefl_lad vrefh_lad ibe vdd vss dawpa_eoc

* buffers of the dac references, so that the pins carry only a gate current and the board's source
* resistance and bond wire no longer reach the stages; they mirror the flash's bias line
xbuffer_low vrefl vrefl_buffered ibf vdd vss dawpa_refbuf_low
xbuffer_mid vcm vcm_buffered ibf vdd vss dawpa_refbuf
xbuffer_high vrefh vrefh_buffered ibf vdd vss dawpa_refbuf sense=15 shunt=27 wsense=75u lsense=0.3u wshunt=27u lshunt=0.13u wshift=4u lshift=4u

* decoupling of the buffered references beside the muxes
xdecap vrefl_buffered vcm_buffered vrefh_buffered vss dawpa_decap

* wiring inside the blocks that are not drawn, and between blocks
.include dawpa_wires.sp
cw1 r1 vss 20f
cw2 r2 vss 20f
cw3 r3 vss 20f
cw4 r4 vss 20f
cw5 r5 vss 20f
cw6 r6 vss 20f
cw7 fz1 vss 20f
cw8 fz2 vss 20f
cw9 fz3 vss 20f
cw10 fz4 vss 20f
cw11 fz5 vss 20f
cw12 fz6 vss 20f
cw13 fzq vss 20f
cw14 h1 vss 20f
cw15 h2 vss 20f
cw16 h3 vss 20f
cw17 h4 vss 20f
cw18 h5 vss 20f
cw19 h6 vss 20f
cw20 l1 vss 20f
cw21 l2 vss 20f
cw22 l3 vss 20f
cw23 l4 vss 20f
cw24 l5 vss 20f
cw25 l6 vss 20f
cw26 q1 vss 20f
cw27 q2 vss 20f
cw28 q3 vss 20f
cw29 t450 vss 20f
cw30 t525 vss 20f
cw31 t600 vss 20f
cw32 t675 vss 20f
cw33 t750 vss 20f
cw34 ib1 vss 20f
cw35 ib2 vss 20f
cw36 ib3 vss 20f
cw37 ib4 vss 20f
cw38 ib5 vss 20f
cw39 ib6 vss 20f
cw40 ibf vss 20f
cw41 ibe vss 20f
cw42 busy vss 20f
cw43 eoc vss 20f
cw44 vin vss 20f
cw45 vrefl vss 20f
cw46 vcm vss 20f
cw47 vrefh vss 20f
.ends
