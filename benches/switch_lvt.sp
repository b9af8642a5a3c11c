switch_lvt: on-resistance, gate edges and skew of the low-threshold sampling switch

xdut vin top sample vdd vss tgate_lvt_w10

vsupply vdd 0 {vdd}
vground vss 0 0
vvin vin 0 0
vsample sample 0 dc {vdd} pulse({vdd} 0 1n 20p 20p 3n 6n)

* top is held 1 mV below vin, through an ammeter
bforce forced 0 v = v(vin) - 0.001
vammeter forced top 0

.control
set num_threads=1
let supply = @vsupply[dc]

dc vvin 0 $&supply 0.005
let ron = 0.001 / abs(i(vammeter))
let peak = vecmax(ron)
let index = 0
let at_peak = 0
while index < length(ron)
  if ron[index] >= peak
    let at_peak = v(vin)[index]
  end
  let index = index + 1
end
meas dc ron_0v1 find ron at=0.1
echo "ron_peak_ohm = $&peak"
echo "ron_peak_vin_v = $&at_peak"
echo "ron_0v1_ohm = $&ron_0v1"

alter vvin dc = 0.9
tran 1p 9n
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
meas tran ng_fall trig v(xdut.ng) val=$&high fall=1 targ v(xdut.ng) val=$&low fall=1
meas tran pg_rise trig v(xdut.pg) val=$&low rise=1 targ v(xdut.pg) val=$&high rise=1
meas tran hold_skew trig v(xdut.pg) val=$&half rise=1 targ v(xdut.ng) val=$&half fall=1
meas tran ng_rise trig v(xdut.ng) val=$&low rise=1 targ v(xdut.ng) val=$&high rise=1
meas tran pg_fall trig v(xdut.pg) val=$&high fall=1 targ v(xdut.pg) val=$&low fall=1
meas tran track_skew trig v(xdut.pg) val=$&half fall=1 targ v(xdut.ng) val=$&half rise=1
let ng_fall_ps = ng_fall * 1e12
let pg_rise_ps = pg_rise * 1e12
let hold_skew_ps = abs(hold_skew) * 1e12
let ng_rise_ps = ng_rise * 1e12
let pg_fall_ps = pg_fall * 1e12
let track_skew_ps = abs(track_skew) * 1e12
echo "ng_fall_ps = $&ng_fall_ps"
echo "pg_rise_ps = $&pg_rise_ps"
echo "hold_skew_ps = $&hold_skew_ps"
echo "ng_rise_ps = $&ng_rise_ps"
echo "pg_fall_ps = $&pg_fall_ps"
echo "track_skew_ps = $&track_skew_ps"
.endc

.end
