hold_lvt: pedestal of the 10 um low-threshold switch on a fixed load, across the input range

xdut vin top sample vdd vss tgate_lvt_w10

vsupply vdd 0 {vdd}
vground vss 0 0
vvin vin 0 0
vsample sample 0 pulse({vdd} 0 20n 20p 20p 40n 80n)
cload top 0 0.5p

.control
set num_threads=1
let supply = @vsupply[dc]
let worst = 0
let worst_percent = 0
* thirteen inputs, denser near the rails where the pedestal turns
foreach percent 2 5 12 20 30 40 50 60 70 80 88 95 98
  let level = $percent / 100 * supply
  alter vvin dc = $&level
  tran 5p 24n
  meas tran tracked find v(top) at=19.9n
  meas tran held avg v(top) from=22n to=24n
  let step = (held - tracked) * 1000
  echo "pedestal_mv_at_$percent = $&step"
  if abs(step) > worst
    let worst = abs(step)
    let worst_percent = $percent
  end
  destroy all
end
echo "pedestal_mv_max = $&worst"
echo "pedestal_max_percent = $&worst_percent"
echo "load_pf = 0.5"
.endc

.end
