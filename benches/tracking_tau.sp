tracking_tau: small-step tracking time constant of cdac7, through its drivers and with ideal sources on the plates

* the block, bottom plates held by its own drivers
xblock vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

* the same array and strip apart, bottom plates held by ideal sources
xarray itop vdd vss vss vss vss vss vss vss carray7_cdac7
xstrip vin itop sample d0 d1 d2 d3 d4 d5 d6 n0 n1 n2 n3 n4 n5 n6 vref vdd vss cdac7_strip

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
vsample sample 0 {vdd}
* a 10 mV step at the input keeps the switch at one resistance
vvin vin 0 pwl(0 {vdd / 2} 1n {vdd / 2} 1.01n {vdd / 2 + 0.01})

.control
set num_threads=1
tran 2p 8n
let target = @vsupply[dc] / 2 + 0.01
let first = target - 0.01 * exp(-1)
let third = target - 0.01 * exp(-3)
meas tran block_1 when v(top) = first rise=1
meas tran block_3 when v(top) = third rise=1
meas tran ideal_1 when v(itop) = first rise=1
meas tran ideal_3 when v(itop) = third rise=1
let tau_block = (block_3 - block_1) / 2 * 1e9
let tau_ideal = (ideal_3 - ideal_1) / 2 * 1e9
let tau_drivers = tau_block - tau_ideal
echo "tau_block_ns = $&tau_block"
echo "tau_ideal_ns = $&tau_ideal"
echo "tau_drivers_ns = $&tau_drivers"
.endc

.end
