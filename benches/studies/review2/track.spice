sampling gate tracking and pedestal on the ideal array
.include setup.spice

vdd vdd 0 {vdd}
vin in 0 {vin}
vpre pre 0 {vpre}

* precharge to the start level, then 10 ns of tracking from 1 ns
vpc pc 0 pulse(1 0 0.9n 50p 50p 1 2)
spre pre top pc 0 precharge
.model precharge sw vt=0.5 vh=0 ron=1 roff=1e15

vsn sn 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vsp sp 0 pulse({vdd} 0 1n 100p 100p 9.9n 20n)

xs in top sn sp vdd 0 sampler w={w}
carray top 0 2p

.tran 5p 16n 0 5p

.control
set num_threads=1
run
meas tran tracked find v(top) at=11n
meas tran held avg v(top) from=14n to=15n
let lsb = v(vdd)[0]/128
let track_lsb = (tracked - v(in)[0])/lsb
let pedestal_lsb = (held - tracked)/lsb
print track_lsb pedestal_lsb
.endc
.end
