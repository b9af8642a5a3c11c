hold_droop: held top plate of cdac7 while vin moves from vdd / 2 to either rail 1 ns after the hold, feedthrough and leakage together

xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
* the tracking word, held through the run so that the plate stays near vdd / 2
vd6 d6 0 {vdd}
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vvin vin 0 pulse({vdd / 2} {vdd} 3n 100p 100p 100n 200n)
vsample sample 0 pulse({vdd} 0 2n 20p 20p 100n 200n)

* middle nodes of the split LSB and the termination with no charge at vin = vdd / 2
.ic v(xdut.xarray.mid)={vdd / 4} v(xdut.xarray.mid_t)={vdd / 4}

.control
set num_threads=1
let supply = @vsupply[dc]
let half = supply / 2
let lsb = supply / 128
set supply = $&supply
set half = $&half
set lsb = $&lsb

* vin to vdd. The plate is read just before vin moves at 3 ns, 0.5 ns after the move ends and 35 ns on
tran 10p 38n
meas tran held_high find v(top) at=3n
meas tran settled_high find v(top) at=3.6n
meas tran end_high find v(top) at=38n
let step_high = (settled_high - held_high) / $lsb
let drift_high = (end_high - settled_high) / $lsb
let droop_high = (end_high - held_high) / $lsb
let offset_high = abs(held_high - $half) / $lsb
set step_high = $&step_high
set drift_high = $&drift_high
set droop_high = $&droop_high
set offset_high = $&offset_high
destroy all

* vin to vss
alter @vvin[pulse] = [ $half 0 3n 100p 100p 100n 200n ]
tran 10p 38n
meas tran held_low find v(top) at=3n
meas tran settled_low find v(top) at=3.6n
meas tran end_low find v(top) at=38n
let step_low = (settled_low - held_low) / $lsb
let drift_low = (end_low - settled_low) / $lsb
let droop_low = (end_low - held_low) / $lsb
let offset_low = abs(held_low - $half) / $lsb

echo "droop_to_vdd_lsb = $droop_high"
echo "droop_to_vss_lsb = $&droop_low"
echo "step_to_vdd_lsb = $step_high"
echo "drift_to_vdd_lsb = $drift_high"
echo "step_to_vss_lsb = $&step_low"
echo "drift_to_vss_lsb = $&drift_low"

* a plate that was not tracking vdd / 2 at the hold counts with its whole offset
let offset = max($offset_high, offset_low)
let droop = max(abs($droop_high), abs(droop_low))
let droop = max(droop, (offset gt 2) * offset)
echo "held_offset_lsb = $&offset"
echo "droop_lsb = $&droop"
.endc

.end
