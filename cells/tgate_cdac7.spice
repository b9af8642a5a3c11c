* plain sampling switch at the width of the first sizing of cdac7, 166.6 um in 17 fingers
.subckt tgate_cdac7 vin top sample vdd vss
* first inverter
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=10.415 l=0.15 nf=1
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=20.83 l=0.15 nf=2
* always-on pass gate, matched to the inverter of the other path
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=7.815 l=0.15 nf=1
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=15.63 l=0.15 nf=2
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=10.415 l=0.15 nf=1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=20.83 l=0.15 nf=2
* final drivers
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=41.66 l=0.15 nf=4
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=83.32 l=0.15 nf=8
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=41.66 l=0.15 nf=4
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=83.32 l=0.15 nf=8
* half-size dummies on top
xnd top pg top vss sky130_fd_pr__nfet_01v8 w=83.28 l=0.15 nf=8
xpd top ng top vdd sky130_fd_pr__pfet_01v8 w=83.28 l=0.15 nf=8
* switch
xns top ng vin vss sky130_fd_pr__nfet_01v8 w=166.6 l=0.15 nf=17
xps top pg vin vdd sky130_fd_pr__pfet_01v8 w=166.6 l=0.15 nf=17
.ends tgate_cdac7
