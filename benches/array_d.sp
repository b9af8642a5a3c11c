array_d: bit weights of the extracted carray7d_4p3, each bit's plates stepped through its buffer and unit inverters

xdut top d6 d5 d4 d3 d2 d1 d0 vref vdd vss carray7d_4p3

vground vss 0 0
vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
* 0.5 pC into the floating top plate, then one bit after another from the MSB, every 4 ns
itop 0 top pulse(0 0.5m 1n 10p 10p 1n 100n)
v6 d6 0 pulse(0 {vdd} 5n 50p 50p 100n 200n)
v5 d5 0 pulse(0 {vdd} 9n 50p 50p 100n 200n)
v4 d4 0 pulse(0 {vdd} 13n 50p 50p 100n 200n)
v3 d3 0 pulse(0 {vdd} 17n 50p 50p 100n 200n)
v2 d2 0 pulse(0 {vdd} 21n 50p 50p 100n 200n)
v1 d1 0 pulse(0 {vdd} 25n 50p 50p 100n 200n)
v0 d0 0 pulse(0 {vdd} 29n 50p 50p 100n 200n)

* the floating top plate and split nodes need a dc path for the operating point
.options rshunt=1e15

.control
set num_threads=1
set numdgt=8
tran 10p 33n
meas tran supply find v(vdd) at=0.5n
meas tran charged_before find v(top) at=0.9n
meas tran charged_after find v(top) at=4.5n
let total = 0.5e-12 / (charged_after - charged_before) * 1e15
echo "c_top_ff = $&total"
meas tran before_b6 find v(top) at=4.9n
meas tran after_b6 find v(top) at=8.5n
let weight_b6 = (after_b6 - before_b6) / supply * total
echo "c_b6_ff = $&weight_b6"
meas tran before_b5 find v(top) at=8.9n
meas tran after_b5 find v(top) at=12.5n
let weight_b5 = (after_b5 - before_b5) / supply * total
echo "c_b5_ff = $&weight_b5"
meas tran before_b4 find v(top) at=12.9n
meas tran after_b4 find v(top) at=16.5n
let weight_b4 = (after_b4 - before_b4) / supply * total
echo "c_b4_ff = $&weight_b4"
meas tran before_b3 find v(top) at=16.9n
meas tran after_b3 find v(top) at=20.5n
let weight_b3 = (after_b3 - before_b3) / supply * total
echo "c_b3_ff = $&weight_b3"
meas tran before_b2 find v(top) at=20.9n
meas tran after_b2 find v(top) at=24.5n
let weight_b2 = (after_b2 - before_b2) / supply * total
echo "c_b2_ff = $&weight_b2"
meas tran before_b1 find v(top) at=24.9n
meas tran after_b1 find v(top) at=28.5n
let weight_b1 = (after_b1 - before_b1) / supply * total
echo "c_b1_ff = $&weight_b1"
meas tran before_b0 find v(top) at=28.9n
meas tran after_b0 find v(top) at=32.5n
let weight_b0 = (after_b0 - before_b0) / supply * total
echo "c_b0_ff = $&weight_b0"
.endc

.end
