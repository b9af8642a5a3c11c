driver: output resistance of the large bottom-plate driver at either rail

xdut d out vref vdd vss bpdrv_large

vsupply vdd 0 {vdd}
vreference vref 0 {vdd}
vground vss 0 0
vd d 0 0

* out is held 1 mV inside the rail that the driver selects, through an ammeter
bforce forced 0 v = v(d) > 0.5 * v(vdd) ? v(vref) - 0.001 : 0.001
vammeter forced out 0

.control
set num_threads=1
let supply = @vsupply[dc]
op
let down = 0.001 / abs(i(vammeter))
echo "r_down_ohm = $&down"
alter vd dc = $&supply
op
let up = 0.001 / abs(i(vammeter))
echo "r_up_ohm = $&up"
.endc

.end
