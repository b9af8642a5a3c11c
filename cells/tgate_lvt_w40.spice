* low-threshold sampling switch, 40 um nfet_01v8_lvt and pfet_01v8_lvt between vin and top, with its sample buffer
.subckt tgate_lvt_w40 vin top sample vdd vss
* first inverter
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
* always-on pass gate, matched to the inverter of the other path
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8
* second inverter, 1.31 times the first for the heavier pg load
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=13.1 l=0.15 nf=5
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=26.2 l=0.15 nf=10
* final drivers, ng at 0.6 times the switch width and pg 1.31 times that
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=10
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=48.07 l=0.15 nf=19
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=31.395 l=0.15 nf=13
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=62.875 l=0.15 nf=25
* half-size dummies on top
xnd top pg top vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=8
xpd top ng top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=8
* switch
xns top ng vin vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=16
xps top pg vin vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=16
.ends tgate_lvt_w40
