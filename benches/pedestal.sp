pedestal: held minus tracked top plate of cdac7 at the falling edge of sample, at two edges on the port, with the plate's movement when vin moves after the hold

xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
vd6 d6 0 {vdd}
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vvin vin 0 pulse({vdd / 2} {vdd * 0.4} 5.1n 100p 100p 100n 200n)
vsample sample 0 pulse({vdd} 0 2n 20p 20p 100n 200n)

* middle nodes of the split LSB and the termination with no charge at vin = vdd / 2. Starting them again at
* each input takes a reset, which adds a third or more to the run time and moves no figure by 0.01 LSB
.ic v(xdut.xarray.mid)={vdd / 4} v(xdut.xarray.mid_t)={vdd / 4}

.control
set num_threads=1
let supply = @vsupply[dc]
let lsb = supply / 128
set supply = $&supply
set lsb = $&lsb
set worst = 0
set spread = 0
* eleven inputs, denser near the rails where the pedestal turns
foreach percent 2 5 10 20 35 50 65 80 90 95 98
  let level = $percent / 100 * $supply
  let moved = level - 0.1 * $supply
  if $percent < 50
    let moved = level + 0.1 * $supply
  end
  set level = $&level
  set moved = $&moved

  * held plate must stay when vin moves by 0.1 vdd toward mid-range after the hold
  alter @vvin[pulse] = [ $level $moved 5.1n 100p 100p 100n 200n ]
  alter @vsample[pulse] = [ $supply 0 2n 20p 20p 100n 200n ]
  tran 10p 6n
  meas tran tracked_fast find v(top) at=1.9n
  meas tran held_fast find v(top) at=5n
  meas tran after_fast find v(top) at=5.9n
  let fast = (held_fast - tracked_fast) / $lsb
  let fast_move = (after_fast - held_fast) / $lsb
  set fast = $&fast
  set fast_move = $&fast_move
  destroy all

  alter @vvin[pulse] = [ $level $moved 6.1n 100p 100p 100n 200n ]
  alter @vsample[pulse] = [ $supply 0 2n 1n 1n 100n 200n ]
  tran 10p 7n
  meas tran tracked_slow find v(top) at=1.9n
  meas tran held_slow find v(top) at=6n
  meas tran after_slow find v(top) at=6.9n
  let slow = (held_slow - tracked_slow) / $lsb
  let slow_move = (after_slow - held_slow) / $lsb
  echo "pedestal_lsb_at_$percent = $fast"
  echo "pedestal_slow_lsb_at_$percent = $&slow"
  echo "pedestal_move_lsb_at_$percent = $fast_move"
  echo "pedestal_slow_move_lsb_at_$percent = $&slow_move"

  * each edge's step with its own movement, so a switch that never opened reads the 12.8 LSB it followed
  let worst = max($worst, max(abs($fast) + abs($fast_move), abs(slow) + abs(slow_move)))
  let spread = max($spread, abs(slow - $fast))
  set worst = $&worst
  set spread = $&spread
  destroy all
end
echo "pedestal_lsb = $worst"
echo "edge_difference_lsb = $spread"
.endc

.end
