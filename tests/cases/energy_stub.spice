* stand-in for the extracted cdac7: ideal switches and a drawn array of 50 fF units, for the energy bench's tests
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
ssample vin top sample vss stub_sample
sp6 b6 vref d6 vss stub_high
sn6 b6 vss vss d6 stub_low
sp5 b5 vref d5 vss stub_high
sn5 b5 vss vss d5 stub_low
sp4 b4 vref d4 vss stub_high
sn4 b4 vss vss d4 stub_low
sp3 b3 vref d3 vss stub_high
sn3 b3 vss vss d3 stub_low
sp2 b2 vref d2 vss stub_high
sn2 b2 vss vss d2 stub_low
sp1 b1 vref d1 vss stub_high
sn1 b1 vss vss d1 stub_low
sp0 b0 vref d0 vss stub_high
sn0 b0 vss vss d0 stub_low
c6 b6 top 1.6p
c5 b5 top 800f
c4 b4 top 400f
c3 b3 top 200f
c2 b2 top 100f
c1 b1 top 50f
c0 b0 xarray_mid 50f
cmid xarray_mid top 50f
ct vss xarray_mid_t 50f
cmidt xarray_mid_t top 50f
* at 1.8 V a plate leaves its rail before it takes the other, and the top plate is driven last,
* so no plate on vref sees the top plate move, as in the hand count
.model stub_high sw vt=1.2 ron=10 roff=1e12
.model stub_low sw vt=-0.6 ron=10 roff=1e12
.model stub_sample sw vt=1.5 ron=10 roff=1e12
.ends cdac7
