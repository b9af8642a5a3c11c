* cdac7: carray7_cdac7 above cdac7_strip, each bottom plate on its driver
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
xarray top b6 b5 b4 b3 b2 b1 b0 vss carray7_cdac7
xstrip vin top sample d0 d1 d2 d3 d4 d5 d6 b0 b1 b2 b3 b4 b5 b6 vref vdd vss cdac7_strip
.ends cdac7
