DAWPA unit gate at zero and full unit current, and the dac mux paths

.include $ROOT/circuits/dawpa_unit.sp
.include $ROOT/circuits/dawpa_mux.sp
vdd vdd 0 {vdd}
vwell well 0 0.3
vsum sum 0 0.6
vrefl vrefl 0 0.3
vvcm vcm 0 0.6
vrefh vrefh 0 0.9
vhigh high 0 {vdd}

* stage-1 units, one nearly idle and one at the largest unit current
i0 0 far0 0.1u
xu0 far0 sum well 0 dawpa_unit wu=2u lu=76.64u
i8 0 far8 8u
xu8 far8 sum well 0 dawpa_unit wu=2u lu=76.64u

* one mux a dac level, at the dac unit's full-scale current of 0.3 V over Ru
xmuxl high 0 high 0 dacl vrefl vcm vrefh vdd 0 dawpa_mux
il 0 dacl 3.75u
xmuxc 0 high high 0 dacc vrefl vcm vrefh vdd 0 dawpa_mux
ic 0 dacc 0.1u
xmuxh 0 high 0 high dach vrefl vcm vrefh vdd 0 dawpa_mux
ih dach 0 3.75u

.control
set num_threads=1
op
let ru = (v(far8) - v(xu8.mid)) / 8u
let ru_k = ru / 1000
let r0 = (v(xu0.mid) - v(sum)) / 0.1u
let drop = v(xu8.mid) - v(sum)
let r8 = drop / 8u
let vov = @n.xu8.xg.nsg13_lv_pmos[vgt]
let r0_pct = 100 * r0 / ru
let r8_pct = 100 * r8 / ru
let drop_ratio = drop / vov
let drop_mv = 1000 * drop
let vov_mv = 1000 * vov
let muxl_pct = 100 * (v(dacl) - v(vrefl)) / 3.75u / ru
let muxc_pct = 100 * (v(dacc) - v(vcm)) / 0.1u / ru
let muxh_pct = 100 * (v(vrefh) - v(dach)) / 3.75u / ru
echo "unit_r_kohm = $&ru_k"
echo "gate_r0_over_ru_pct = $&r0_pct"
echo "gate_r8_over_ru_pct = $&r8_pct"
echo "gate_drop_mv = $&drop_mv"
echo "gate_overdrive_mv = $&vov_mv"
echo "gate_drop_over_overdrive = $&drop_ratio"
echo "mux_vrefl_over_ru_pct = $&muxl_pct"
echo "mux_vcm_over_ru_pct = $&muxc_pct"
echo "mux_vrefh_over_ru_pct = $&muxh_pct"
rusage totalcputime
.endc
.end
