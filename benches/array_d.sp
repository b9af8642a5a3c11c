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
* each step's delay from its control edge to 10% and its rise from 10 to 90% of the top plate's move
let low_b6 = before_b6 + 0.1 * (after_b6 - before_b6)
let high_b6 = before_b6 + 0.9 * (after_b6 - before_b6)
meas tran t10_b6 when v(top)=$&low_b6 rise=1 from=5n to=8.5n
meas tran t90_b6 when v(top)=$&high_b6 rise=1 from=5n to=8.5n
let delay_b6 = (t10_b6 - 5e-9) * 1e12
let rise_b6 = (t90_b6 - t10_b6) * 1e12
echo "delay_b6_ps = $&delay_b6"
echo "rise_b6_ps = $&rise_b6"
let low_b5 = before_b5 + 0.1 * (after_b5 - before_b5)
let high_b5 = before_b5 + 0.9 * (after_b5 - before_b5)
meas tran t10_b5 when v(top)=$&low_b5 rise=1 from=9n to=12.5n
meas tran t90_b5 when v(top)=$&high_b5 rise=1 from=9n to=12.5n
let delay_b5 = (t10_b5 - 9e-9) * 1e12
let rise_b5 = (t90_b5 - t10_b5) * 1e12
echo "delay_b5_ps = $&delay_b5"
echo "rise_b5_ps = $&rise_b5"
let low_b4 = before_b4 + 0.1 * (after_b4 - before_b4)
let high_b4 = before_b4 + 0.9 * (after_b4 - before_b4)
meas tran t10_b4 when v(top)=$&low_b4 rise=1 from=13n to=16.5n
meas tran t90_b4 when v(top)=$&high_b4 rise=1 from=13n to=16.5n
let delay_b4 = (t10_b4 - 13e-9) * 1e12
let rise_b4 = (t90_b4 - t10_b4) * 1e12
echo "delay_b4_ps = $&delay_b4"
echo "rise_b4_ps = $&rise_b4"
let low_b3 = before_b3 + 0.1 * (after_b3 - before_b3)
let high_b3 = before_b3 + 0.9 * (after_b3 - before_b3)
meas tran t10_b3 when v(top)=$&low_b3 rise=1 from=17n to=20.5n
meas tran t90_b3 when v(top)=$&high_b3 rise=1 from=17n to=20.5n
let delay_b3 = (t10_b3 - 17e-9) * 1e12
let rise_b3 = (t90_b3 - t10_b3) * 1e12
echo "delay_b3_ps = $&delay_b3"
echo "rise_b3_ps = $&rise_b3"
let low_b2 = before_b2 + 0.1 * (after_b2 - before_b2)
let high_b2 = before_b2 + 0.9 * (after_b2 - before_b2)
meas tran t10_b2 when v(top)=$&low_b2 rise=1 from=21n to=24.5n
meas tran t90_b2 when v(top)=$&high_b2 rise=1 from=21n to=24.5n
let delay_b2 = (t10_b2 - 21e-9) * 1e12
let rise_b2 = (t90_b2 - t10_b2) * 1e12
echo "delay_b2_ps = $&delay_b2"
echo "rise_b2_ps = $&rise_b2"
let low_b1 = before_b1 + 0.1 * (after_b1 - before_b1)
let high_b1 = before_b1 + 0.9 * (after_b1 - before_b1)
meas tran t10_b1 when v(top)=$&low_b1 rise=1 from=25n to=28.5n
meas tran t90_b1 when v(top)=$&high_b1 rise=1 from=25n to=28.5n
let delay_b1 = (t10_b1 - 25e-9) * 1e12
let rise_b1 = (t90_b1 - t10_b1) * 1e12
echo "delay_b1_ps = $&delay_b1"
echo "rise_b1_ps = $&rise_b1"
let low_b0 = before_b0 + 0.1 * (after_b0 - before_b0)
let high_b0 = before_b0 + 0.9 * (after_b0 - before_b0)
meas tran t10_b0 when v(top)=$&low_b0 rise=1 from=29n to=32.5n
meas tran t90_b0 when v(top)=$&high_b0 rise=1 from=29n to=32.5n
let delay_b0 = (t10_b0 - 29e-9) * 1e12
let rise_b0 = (t90_b0 - t10_b0) * 1e12
echo "delay_b0_ps = $&delay_b0"
echo "rise_b0_ps = $&rise_b0"
.endc

.end
