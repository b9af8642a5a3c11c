* sampling switch of cdac7 at the size that doc/sizing.md chose, 213.255 um in 21 fingers
.subckt tgate_cdac7 vin top sample vdd vss
* first inverter
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=13.335 l=0.15 nf=1
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.15 nf=3
* always-on pass gate, matched to the inverter of the other path
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=10.005 l=0.15 nf=1
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=20.01 l=0.15 nf=2
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=13.335 l=0.15 nf=1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.67 l=0.15 nf=3
* final drivers
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=53.325 l=0.15 nf=5
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=106.7 l=0.15 nf=11
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=53.325 l=0.15 nf=5
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=106.7 l=0.15 nf=11
* half-size dummies on top
xnd top pg top vss sky130_fd_pr__nfet_01v8 w=106.65 l=0.15 nf=10
xpd top ng top vdd sky130_fd_pr__pfet_01v8 w=106.65 l=0.15 nf=10
* switch
xns top ng vin vss sky130_fd_pr__nfet_01v8 w=213.255 l=0.15 nf=21
xps top pg vin vdd sky130_fd_pr__pfet_01v8 w=213.255 l=0.15 nf=21
.ends tgate_cdac7
