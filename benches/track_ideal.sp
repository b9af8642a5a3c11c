track_ideal: tracking and pedestal of the strip's switch and drivers on an ideal array

xdut vin top sample d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6 vref vdd vss cdac7_strip

.param cu = 46f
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
vvin vin 0 pulse(0 0 20n 10p 10p 100n 200n)
vsample sample 0 pulse({vdd} 0 30n 20p 20p 100n 200n)

* the ideal array: every bit, the split LSB and its termination, and 10 % of 64 units on the top plate
c6 top b6 {32 * cu}
c5 top b5 {16 * cu}
c4 top b4 {8 * cu}
c3 top b3 {4 * cu}
c2 top b2 {2 * cu}
c1 top b1 {cu}
c0 top b0 {cu / 2}
cterm top 0 {cu / 2}
cwire top 0 {6.4 * cu}

.control
set num_threads=1
let supply = @vsupply[dc]
let lsb = supply / 128
set supply = $&supply
set lsb = $&lsb
set track_worst = 0
set pedestal_worst = 0
foreach percent 2 10 30 50 70 90 98
  let level = $percent / 100 * $supply
  let far = 0
  if $percent < 50
    let far = $supply
  end
  set level = $&level
  set far = $&far
  * 10 ns of tracking from the far rail
  alter @vvin[pulse] = [ $far $level 20n 10p 10p 100n 200n ]
  tran 5p 33n
  meas tran tracked find v(top) at=29.99n
  meas tran held find v(top) at=32.5n
  set tracked_short = $&tracked
  set held_short = $&held
  destroy all
  * long tracking at the same input
  alter @vvin[pulse] = [ $level $level 20n 10p 10p 100n 200n ]
  tran 5p 33n
  meas tran tracked find v(top) at=29.99n
  meas tran held find v(top) at=32.5n
  let gap = abs($tracked_short - $level) / $lsb
  let step = abs($held_short - held) / $lsb
  let track = max(gap, step)
  let pedestal = (held - tracked) / $lsb
  echo "track_lsb_at_$percent = $&track"
  echo "pedestal_lsb_at_$percent = $&pedestal"
  let track_worst = max($track_worst, track)
  let pedestal_worst = max($pedestal_worst, abs(pedestal))
  set track_worst = $&track_worst
  set pedestal_worst = $&pedestal_worst
  destroy all
end
echo "track_error_lsb = $track_worst"
echo "pedestal_lsb = $pedestal_worst"
.endc

.end
