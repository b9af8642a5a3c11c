droop_lvt: leakage of the held top plate through the off low-threshold switch

xdut vin top sample vdd vss tgate_lvt_w10

vsupply vdd 0 {vdd}
vground vss 0 0
vvin vin 0 pulse(0 0 11n 1n 1n 100n 200n)
vsample sample 0 pulse({vdd} 0 10n 20p 20p 100n 200n)
* the top plate of a block near 64 units of 38 fF
cload top 0 2.5p

.control
set num_threads=1
let supply = @vsupply[dc]
let lsb = supply / 128

* top held at vdd with vin at 0, then top held at 0 with vin at vdd; vin swings 1 ns after the hold
alter @vvin[pulse] = [ $&supply 0 11n 1n 1n 100n 200n ]
tran 10p 48n
meas tran start find v(top) at=12n
meas tran end find v(top) at=47n
let droop = (start - end) * 1000
echo "droop_top_high_mv = $&droop"
destroy all

alter @vvin[pulse] = [ 0 $&supply 11n 1n 1n 100n 200n ]
tran 10p 48n
meas tran start find v(top) at=12n
meas tran end find v(top) at=47n
let rise = (end - start) * 1000
echo "droop_top_low_mv = $&rise"
destroy all

* top held at half of vdd, as in a conversion, with vin at either rail
let half = supply / 2
alter @vvin[pulse] = [ $&half 0 11n 1n 1n 100n 200n ]
tran 10p 48n
meas tran start find v(top) at=12n
meas tran end find v(top) at=47n
let low = (start - end) * 1000
echo "droop_mid_vin_low_mv = $&low"
destroy all

alter @vvin[pulse] = [ $&half $&supply 11n 1n 1n 100n 200n ]
tran 10p 48n
meas tran start find v(top) at=12n
meas tran end find v(top) at=47n
let high = (end - start) * 1000
echo "droop_mid_vin_high_mv = $&high"
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"
echo "load_pf = 2.5"
.endc

.end
