* the ideal cdac7 of linearity_stub.spice with the driver of bit 3 inverted
.model stub_switch sw vt=0.9 vh=0 ron=100 roff=1e15
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
sswitch vin top sample vss stub_switch
edriver6 b6 vss d6 vss 1
edriver5 b5 vss d5 vss 1
edriver4 b4 vss d4 vss 1
edriver3 b3 vss vref d3 1
edriver2 b2 vss d2 vss 1
edriver1 b1 vss d1 vss 1
edriver0 b0 vss d0 vss 1
cbit6 b6 top 1.6p
cbit5 b5 top 0.8p
cbit4 b4 top 0.4p
cbit3 b3 top 0.2p
cbit2 b2 top 0.1p
cbit1 b1 top 50f
cbit0 b0 xarray_mid 50f
cmid xarray_mid top 50f
cterm vss xarray_mid_t 50f
cmid_t xarray_mid_t top 50f
cparasitic top vss 400f
.ends
