array_cdac7: bit weights of the extracted carray7_cdac7 with the top plate floating

xdut top b6 b5 b4 b3 b2 b1 b0 vss carray7_cdac7

vground vss 0 0
v6 b6 0 pulse(0 0 1n 10p 10p 10n 20n)
v5 b5 0 pulse(0 0 1n 10p 10p 10n 20n)
v4 b4 0 pulse(0 0 1n 10p 10p 10n 20n)
v3 b3 0 pulse(0 0 1n 10p 10p 10n 20n)
v2 b2 0 pulse(0 0 1n 10p 10p 10n 20n)
v1 b1 0 pulse(0 0 1n 10p 10p 10n 20n)
v0 b0 0 pulse(0 0 1n 10p 10p 10n 20n)
itop 0 top pulse(0 0 1n 10p 10p 1n 10n)

* the floating top plate and split nodes need a dc path for the operating point
.options rshunt=1e15

.control
set num_threads=1
* total top-plate capacitance: 1 pC into top with every plate held at 0
alter @itop[pulse] = [ 0 1m 1n 10p 10p 1n 10n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let total = 1e-12 / (after - before) * 1e15
echo "c_top_ff = $&total"
set total = $&total
set shared = 0
destroy all
alter @itop[pulse] = [ 0 0 1n 10p 10p 1n 10n ]

* each bit stepped by 1 V on its own; its share of the top-plate capacitance
alter @v6[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b6_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v6[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v5[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b5_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v5[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v4[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b4_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v4[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v3[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b3_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v3[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v2[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b2_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v2[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v1[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b1_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v1[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

alter @v0[pulse] = [ 0 1 1n 10p 10p 10n 20n ]
tran 10p 3n
meas tran before find v(top) at=0.9n
meas tran after find v(top) at=2.5n
let weight = (after - before) * $total
echo "c_b0_ff = $&weight"
let shared = $shared + weight
set shared = $&shared
alter @v0[pulse] = [ 0 0 1n 10p 10p 10n 20n ]
destroy all

let rest = $total - $shared
echo "c_top_vss_ff = $&rest"
.endc

.end
