* vin-to-top capacitors of a made-up block for the hold_droop hand tests, written by hand
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
X0 top xstrip_pg vin vdd sky130_fd_pr__pfet_01v8_lvt ad=1.4126 pd=10.37 as=1.4126 ps=10.37 w=10.09 l=0.35
Cw1 top vin 1e-15
Cw2 vin top 2e-15
Cw3 vin vss 5e-15
Cw4 top vss 4e-12
.ends

.subckt tgate vin top
Cw1 vin top 7e-15
.ends
