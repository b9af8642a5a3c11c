pedestal: held minus tracked top plate of cdac7 at the falling edge of sample, at two edges on the port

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
vvin vin 0 0
vsample sample 0 pulse({vdd} 0 2n 20p 20p 100n 200n)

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
  set level = $&level
  alter vvin dc = $level
  alter @vsample[pulse] = [ $supply 0 2n 20p 20p 100n 200n ]
  tran 10p 6n
  meas tran tracked find v(top) at=1.9n
  meas tran held find v(top) at=5n
  let fast = (held - tracked) / $lsb
  set fast = $&fast
  destroy all
  alter @vsample[pulse] = [ $supply 0 2n 1n 1n 100n 200n ]
  tran 10p 7n
  meas tran tracked find v(top) at=1.9n
  meas tran held find v(top) at=6n
  let slow = (held - tracked) / $lsb
  echo "pedestal_lsb_at_$percent = $fast"
  echo "pedestal_slow_lsb_at_$percent = $&slow"
  let worst = max($worst, max(abs($fast), abs(slow)))
  let spread = max($spread, abs(slow - $fast))
  set worst = $&worst
  set spread = $&spread
  destroy all
end
echo "pedestal_lsb = $worst"
echo "edge_difference_lsb = $spread"
.endc

.end
