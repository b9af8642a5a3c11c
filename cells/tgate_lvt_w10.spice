* low-threshold sampling switch, 10 um nfet_01v8_lvt and pfet_01v8_lvt between vin and top, with its sample buffer
.subckt tgate_lvt_w10 vin top sample vdd vss
* first inverter
xn1 s1 sample vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xp1 s1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
* always-on pass gate, matched to the inverter of the other path
xnt t1 vdd s1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1
xpt t1 vss s1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
* second inverter, 1.31 times the first for the heavier pg load
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=3.27 l=0.15 nf=1
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.54 l=0.15 nf=3
* final drivers, ng at 0.6 times the switch width and pg 1.31 times that
xna ng t1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
xpa ng t1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=5
xnb pg s2 vss vss sky130_fd_pr__nfet_01v8 w=7.86 l=0.15 nf=3
xpb pg s2 vdd vdd sky130_fd_pr__pfet_01v8 w=15.72 l=0.15 nf=6
* half-size dummies on top
xnd top pg top vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
xpd top ng top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2
* switch
xns top ng vin vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4
xps top pg vin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=4
.ends tgate_lvt_w10
