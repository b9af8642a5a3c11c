bottom-plate charge seen by the tracking check
.include setup.spice

vin in 0 1.62
vmark mark 0 {ttrack}

* sample opens at ttrack
vctl ctl 0 pwl(0 1 {ttrack} 1 {ttrack+10p} 0)
ssample in mid ctl 0 ideal
.model ideal sw vt=0.5 vh=0 ron=1m roff=1e15
rswitch mid top 500
carray top bot 2p
rdriver bot 0 500

.ic v(top)=0 v(bot)=0
.tran 5p {ttrack+20n} 0 5p uic

.control
set num_threads=1
run
let lsb = 1.62/128
let opened = v(mark)[0]
let settled = opened + 19.9n
meas tran top_open find v(top) at=$&opened
meas tran bot_open find v(bot) at=$&opened
meas tran top_held find v(top) at=$&settled
meas tran bot_held find v(bot) at=$&settled
let track_lsb = (1.62 - top_open)/lsb
let bottom_lsb = bot_open/lsb
let held_lsb = (1.62 - top_held)/lsb
let bottom_held_lsb = bot_held/lsb
print track_lsb bottom_lsb held_lsb bottom_held_lsb
.endc
.end
