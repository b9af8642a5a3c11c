settling: top-plate error of cdac7 5 ns after each MSB step, through the block's drivers

xdut vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss cdac7

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
* from this input every word below keeps the top plate between 0.1 and 0.9 of vref
vvin vin 0 {vdd * 0.62}
vsample sample 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
* words 63, 64, 63, 0, 64, 0, 64, 96, 64 and 32 after the hold, 25 ns each
* begin: python3 benches/words.py 12 25 63 64 63 0 64 0 64 96 64 32
vd6 d6 0 pwl(0n {vdd} 12n {vdd} 12.05n 0 37n 0 37.05n {vdd} 62n {vdd} 62.05n 0 87n 0 87.05n 0 112n 0 112.05n {vdd} 137n {vdd} 137.05n 0 162n 0 162.05n {vdd} 187n {vdd} 187.05n {vdd} 212n {vdd} 212.05n {vdd} 237n {vdd} 237.05n 0)
vd5 d5 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n {vdd} 212n {vdd} 212.05n 0 237n 0 237.05n {vdd})
vd4 d4 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n 0 212n 0 212.05n 0 237n 0 237.05n 0)
vd3 d3 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n 0 212n 0 212.05n 0 237n 0 237.05n 0)
vd2 d2 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n 0 212n 0 212.05n 0 237n 0 237.05n 0)
vd1 d1 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n 0 212n 0 212.05n 0 237n 0 237.05n 0)
vd0 d0 0 pwl(0n 0 12n 0 12.05n {vdd} 37n {vdd} 37.05n 0 62n 0 62.05n {vdd} 87n {vdd} 87.05n 0 112n 0 112.05n 0 137n 0 137.05n 0 162n 0 162.05n 0 187n 0 187.05n 0 212n 0 212.05n 0 237n 0 237.05n 0)
* end

* middle nodes of the split LSB and the termination with no charge
.ic v(xdut.xarray.mid)={vdd * 0.31} v(xdut.xarray.mid_t)={vdd * 0.31}

.control
set num_threads=1
tran 10p 262n
let lsb = @vsupply[dc] / 128
let worst = 0

* one LSB steps
meas tran early63_64 find v(top) at=42n
meas tran final63_64 find v(top) at=61.5n
let error63_64 = abs(early63_64 - final63_64) / lsb
echo "settle_63_64_lsb = $&error63_64"
let worst = max(worst, error63_64)
meas tran early64_63 find v(top) at=67n
meas tran final64_63 find v(top) at=86.5n
let error64_63 = abs(early64_63 - final64_63) / lsb
echo "settle_64_63_lsb = $&error64_63"
let worst = max(worst, error64_63)

* steps of 64 and 32 LSB, each of which reads its shortfall if it moves the top plate by less than half its size
meas tran before0_64 find v(top) at=111.5n
meas tran early0_64 find v(top) at=117n
meas tran final0_64 find v(top) at=136.5n
let step0_64 = abs(final0_64 - before0_64) / lsb
let error0_64 = abs(early0_64 - final0_64) / lsb
let error0_64 = max(error0_64, (step0_64 lt 32) * (64 - step0_64))
echo "step_0_64_lsb = $&step0_64"
echo "settle_0_64_lsb = $&error0_64"
let worst = max(worst, error0_64)
meas tran early64_0 find v(top) at=142n
meas tran final64_0 find v(top) at=161.5n
let step64_0 = abs(final64_0 - final0_64) / lsb
let error64_0 = abs(early64_0 - final64_0) / lsb
let error64_0 = max(error64_0, (step64_0 lt 32) * (64 - step64_0))
echo "step_64_0_lsb = $&step64_0"
echo "settle_64_0_lsb = $&error64_0"
let worst = max(worst, error64_0)
meas tran before64_96 find v(top) at=186.5n
meas tran early64_96 find v(top) at=192n
meas tran final64_96 find v(top) at=211.5n
let step64_96 = abs(final64_96 - before64_96) / lsb
let error64_96 = abs(early64_96 - final64_96) / lsb
let error64_96 = max(error64_96, (step64_96 lt 16) * (32 - step64_96))
echo "step_64_96_lsb = $&step64_96"
echo "settle_64_96_lsb = $&error64_96"
let worst = max(worst, error64_96)
meas tran before64_32 find v(top) at=236.5n
meas tran early64_32 find v(top) at=242n
meas tran final64_32 find v(top) at=261.5n
let step64_32 = abs(final64_32 - before64_32) / lsb
let error64_32 = abs(early64_32 - final64_32) / lsb
let error64_32 = max(error64_32, (step64_32 lt 16) * (32 - step64_32))
echo "step_64_32_lsb = $&step64_32"
echo "settle_64_32_lsb = $&error64_32"
let worst = max(worst, error64_32)
echo "settle_error_lsb = $&worst"
.endc

.end
