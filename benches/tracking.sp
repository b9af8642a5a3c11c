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

.control
set num_threads=1
let supply = @vsupply[dc]
let lsb = supply / 128
set supply = $&supply
set lsb = $&lsb
set track_worst = 0
foreach percent 2 10 30 50 70 90 98
  let level = $percent / 100 * $supply
  let far = 0
  if $percent < 50
    let far = $supply
  end
  set level = $&level
  set far = $&far
  * 10 ns of tracking from the far rail
  alter @vvin[pulse] = [ $far $level 1n 10p 10p 100n 200n ]
  tran 10p 14n
  meas tran tracked find v(top) at=10.99n
  meas tran held find v(top) at=13.5n
  set tracked_short = $&tracked
  set held_short = $&held
  destroy all
  * long tracking at the same input
  alter @vvin[pulse] = [ $level $level 1n 10p 10p 100n 200n ]
  tran 10p 14n
  meas tran tracked find v(top) at=10.99n
  meas tran held find v(top) at=13.5n
  let gap = abs($tracked_short - $level) / $lsb
  let step = abs($held_short - held) / $lsb
  let track = max(gap, step)
  echo "track_lsb_at_$percent = $&track"
  let track_worst = max($track_worst, track)
  set track_worst = $&track_worst
  destroy all
end
echo "track_error_lsb = $track_worst"
.endc

.end
