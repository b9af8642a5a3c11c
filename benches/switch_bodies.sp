switch_bodies: on-resistance of the 10 um switch, bodies at the rails and tied to the input

* the study's variant of tgate_w10 keeps its buffer and dummies; only the
* bodies of the two switch devices follow vin, which needs a deep nwell
* under the nfet that the drawn cell does not have
.subckt tgate_w10_bodyin vin top sample vdd vss
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 nf=1
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
xnd top pg top vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
xpd top ng top vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
xns top ng vin vin sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
xps top pg vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4
.ends tgate_w10_bodyin

xrails vin top sample vdd vss tgate_w10
xinput vin top2 sample vdd vss tgate_w10_bodyin

vsupply vdd 0 {vdd}
vground vss 0 0
vvin vin 0 0
vsample sample 0 {vdd}

* each top is held 1 mV below vin, through an ammeter
bforce forced 0 v = v(vin) - 0.001
vammeter forced top 0
vammeter2 forced top2 0

.control
set num_threads=1
let supply = @vsupply[dc]
dc vvin 0 $&supply 0.005
let ron = 0.001 / abs(i(vammeter))
let ron2 = 0.001 / abs(i(vammeter2))
let peak = vecmax(ron)
let peak2 = vecmax(ron2)
echo "ron_peak_rails_ohm = $&peak"
echo "ron_peak_bodyin_ohm = $&peak2"
.endc

.end
