tracking: top plate of cdac7 after 10 ns of tracking from the far rail, against long tracking

xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
* the MSB is on vref while tracking, every other bit on vss
vd6 d6 0 {vdd}
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vvin vin 0 pulse(0 0 1n 10p 10p 100n 200n)
vsample sample 0 pulse({vdd} 0 11n 20p 20p 100n 200n)

* middle nodes of the split LSB and the termination with no charge at vin = vdd / 2. Starting them again at
* each input takes a reset, which adds a third or more to the run time and moves no figure by 0.01 LSB
.ic v(xdut.xarray.mid)={vdd / 4} v(xdut.xarray.mid_t)={vdd / 4}

* dense = 1 sweeps the input every 2% of vdd, a run outside CI (signoff sim ... --at dense=1)
.param dense = 0
.csparam dense = {dense}

.control
set num_threads=1
let supply = @vsupply[dc]
let lsb = supply / 128
set supply = $&supply
set lsb = $&lsb
set track_worst = 0

* the input where the switch conducts least: vin ramps over 200 ns with the switch closed, and the
* plate lags vin most where the on-resistance peaks
alter @vvin[pulse] = [ 0 $supply 1n 200n 10p 300n 600n ]
alter @vsample[pulse] = [ $supply 0 300n 20p 20p 100n 600n ]
tran 50p 201n
linearize
let lag = v(vin) - v(top)
let level = v(vin)
let largest = 0
let peak_level = 0
let index = 0
* inside the bench's range of 2 to 98% of vdd
while index < length(lag)
  if lag[index] > largest & level[index] ge 0.02 * $supply & level[index] le 0.98 * $supply
    let largest = lag[index]
    let peak_level = level[index]
  end
  let index = index + 1
end
let peak_percent = floor(peak_level / $supply * 100 + 0.5)
let lag_mv = largest * 1000
echo "track_peak_percent = $&peak_percent"
echo "track_peak_lag_mv = $&lag_mv"
set peak_percent = $&peak_percent
destroy all
alter @vsample[pulse] = [ $supply 0 11n 20p 20p 100n 200n ]

set inputs = ( 2 10 30 50 70 90 98 $peak_percent )
if dense > 0
  set inputs = ( 2 )
  let next = 4
  while next < 99
    set inputs = ( $inputs $&next )
    let next = next + 2
  end
end
foreach percent $inputs
  let level = $percent / 100 * $supply
  let far = 0
  let moved = level - 0.1 * $supply
  if $percent < 50
    let far = $supply
    let moved = level + 0.1 * $supply
  end
  set level = $&level
  set far = $&far
  set moved = $&moved

  * 10 ns of tracking from the far rail
  alter @vvin[pulse] = [ $far $level 1n 10p 10p 100n 200n ]
  tran 10p 14n
  meas tran start_short find v(top) at=0.99n
  meas tran tracked_short find v(top) at=10.99n
  meas tran held_short find v(top) at=13.5n
  set start_short = $&start_short
  set tracked_short = $&tracked_short
  set held_short = $&held_short
  destroy all

  * long tracking at the same input, then vin moves by 0.1 vdd toward mid-range after the hold
  alter @vvin[pulse] = [ $level $moved 13.6n 100p 100p 100n 200n ]
  tran 10p 15n
  meas tran held_long find v(top) at=13.5n
  meas tran after_long find v(top) at=14.9n
  let gap = abs($tracked_short - $level) / $lsb
  let step = abs($held_short - held_long) / $lsb
  let track = max(gap, step)

  * the plate must travel at least half way from the far rail, and must not follow more than half of
  * the 12.8 LSB move of vin after the hold
  let distance = abs($level - $far) / $lsb
  let travel = abs($tracked_short - $start_short) / $lsb
  let move = abs(after_long - held_long) / $lsb
  let track = max(track, (travel lt distance / 2) * (distance - travel))
  let track = max(track, (move gt 6.4) * move)
  echo "track_lsb_at_$percent = $&track"
  echo "track_move_lsb_at_$percent = $&move"
  let track_worst = max($track_worst, track)
  set track_worst = $&track_worst
  destroy all
end
echo "track_error_lsb = $track_worst"
.endc

.end
