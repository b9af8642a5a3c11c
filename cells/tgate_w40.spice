* sampling switch, 40 um nfet and pfet between vin and top, with its sample buffer
.subckt tgate_w40 vin top sample vdd vss
* first inverter
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
* always-on pass gate, matched to the inverter of the other path
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 nf=1
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 nf=2
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
* final drivers
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
* half-size dummies on top
xnd top pg top vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8
xpd top ng top vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
* switch
xns top ng vin vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16
xps top pg vin vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=16
.ends tgate_w40
