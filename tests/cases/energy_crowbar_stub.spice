* stand-in for the extracted cdac7 with a probe in each driver's rails and a through path in bit 0, for the
* energy bench's tests; bit 0 draws 100 uA from vref to vss while d0 is high
.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
ssample vin top sample vss stub_sample
sp6 b6 probe_p6 d6 vss stub_high
sn6 b6 probe_n6 vss d6 stub_low
vprobe_p6 vref probe_p6 0
vprobe_n6 probe_n6 vss 0
sp5 b5 probe_p5 d5 vss stub_high
sn5 b5 probe_n5 vss d5 stub_low
vprobe_p5 vref probe_p5 0
vprobe_n5 probe_n5 vss 0
sp4 b4 probe_p4 d4 vss stub_high
sn4 b4 probe_n4 vss d4 stub_low
vprobe_p4 vref probe_p4 0
vprobe_n4 probe_n4 vss 0
sp3 b3 probe_p3 d3 vss stub_high
sn3 b3 probe_n3 vss d3 stub_low
vprobe_p3 vref probe_p3 0
vprobe_n3 probe_n3 vss 0
sp2 b2 probe_p2 d2 vss stub_high
sn2 b2 probe_n2 vss d2 stub_low
vprobe_p2 vref probe_p2 0
vprobe_n2 probe_n2 vss 0
sp1 b1 probe_p1 d1 vss stub_high
sn1 b1 probe_n1 vss d1 stub_low
vprobe_p1 vref probe_p1 0
vprobe_n1 probe_n1 vss 0
sp0 b0 probe_p0 d0 vss stub_high
sn0 b0 probe_n0 vss d0 stub_low
vprobe_p0 vref probe_p0 0
vprobe_n0 probe_n0 vss 0
sthrough probe_p0 through d0 vss stub_high
rthrough through probe_n0 18k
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
.model stub_high sw vt=1.2 ron=10 roff=1e12
.model stub_low sw vt=-0.6 ron=10 roff=1e12
.model stub_sample sw vt=1.5 ron=10 roff=1e12
.ends cdac7
