on-resistance of the sampling gate variants over the input range
.include setup.spice

vdd vdd 0 {vdd}
vin in 0 0

* plain gate, bodies at the rails
xnr in vdd topr 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xpr in 0 topr vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vsenser topr lowr 0
blowr lowr 0 v=v(in)-1m

* plain gate, bodies at the input
xni in vdd topi in sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xpi in 0 topi in sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vsensei topi lowi 0
blowi lowi 0 v=v(in)-1m

* low-threshold gate, bodies at the rails
* the pfet_01v8_lvt bins start at l = 0.35 um, so its length differs from the nfet
xnl in vdd topl 0 sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xpl in 0 topl vdd sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
vsensel topl lowl 0
blowl lowl 0 v=v(in)-1m

.dc vin 0 {vdd} 1m

.control
set num_threads=1
run
let rails = 1m/i(vsenser)
let input = 1m/i(vsensei)
let lvt = 1m/i(vsensel)
wrdata ron.txt rails input lvt
.endc
.end
