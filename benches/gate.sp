DAWPA unit gate at zero and full unit current

.include $ROOT/circuits/dawpa_unit.sp
vdd vdd 0 {vdd}
vwell well 0 0.3
vsum sum 0 0.6

* stage-1 units, one nearly idle and one at the largest unit current
i0 0 far0 0.1u
xu0 far0 sum well 0 dawpa_unit wu=2u lu=615u
i8 0 far8 8u
xu8 far8 sum well 0 dawpa_unit wu=2u lu=615u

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
echo "unit_r_kohm = $&ru_k"
echo "gate_r0_over_ru_pct = $&r0_pct"
echo "gate_r8_over_ru_pct = $&r8_pct"
echo "gate_drop_mv = $&drop_mv"
echo "gate_overdrive_mv = $&vov_mv"
echo "gate_drop_over_overdrive = $&drop_ratio"
.endc
.end
