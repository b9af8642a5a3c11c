transitions: top-plate steps of cdac7 at codes 31 to 32, 63 to 64 and 95 to 96 against the mean step of the same run

xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
vvin vin 0 {vdd / 2}
vsample sample 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
* words 0, 127, 31, 32, 63, 64, 95 and 96 after the hold, 6 ns each
* begin: python3 benches/words.py 12 6 0 127 31 32 63 64 95 96
vd6 d6 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n 0 30n 0 30.05n 0 36n 0 36.05n 0 42n 0 42.05n {vdd} 48n {vdd} 48.05n {vdd} 54n {vdd} 54.05n {vdd})
vd5 d5 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n 0 30n 0 30.05n {vdd} 36n {vdd} 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n 0 54n 0 54.05n {vdd})
vd4 d4 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n {vdd} 30n {vdd} 30.05n 0 36n 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0)
vd3 d3 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n {vdd} 30n {vdd} 30.05n 0 36n 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0)
vd2 d2 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n {vdd} 30n {vdd} 30.05n 0 36n 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0)
vd1 d1 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n {vdd} 30n {vdd} 30.05n 0 36n 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0)
vd0 d0 0 pwl(0n 0 12n 0 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n {vdd} 30n {vdd} 30.05n 0 36n 0 36.05n {vdd} 42n {vdd} 42.05n 0 48n 0 48.05n {vdd} 54n {vdd} 54.05n 0)
* end

* middle nodes of the split LSB and the termination with no charge
.ic v(xdut.xarray.mid)={vdd / 4} v(xdut.xarray.mid_t)={vdd / 4}

.control
set num_threads=1
tran 10p 60.0n
let lsb = @vsupply[dc] / 128
meas tran word0 find v(top) at=17.5n
meas tran word127 find v(top) at=23.5n
meas tran word31 find v(top) at=29.5n
meas tran word32 find v(top) at=35.5n
meas tran word63 find v(top) at=41.5n
meas tran word64 find v(top) at=47.5n
meas tran word95 find v(top) at=53.5n
meas tran word96 find v(top) at=59.5n
let mean = (word127 - word0) / 127
let span = abs(word127 - word0) / lsb
let dnl_31 = (word32 - word31) / mean - 1
let dnl_63 = (word64 - word63) / mean - 1
let dnl_95 = (word96 - word95) / mean - 1
let worst = max(abs(dnl_31), max(abs(dnl_63), abs(dnl_95)))
* a span under half of full scale, as from a switch that never opened, reads its shortfall
let worst = max(worst, (span lt 63.5) * (127 - span))
let mean_mv = mean * 1000
echo "mean_step_mv = $&mean_mv"
echo "span_lsb = $&span"
echo "dnl_31_lsb = $&dnl_31"
echo "dnl_63_lsb = $&dnl_63"
echo "dnl_95_lsb = $&dnl_95"
echo "dnl_lsb = $&worst"
.endc

.end
