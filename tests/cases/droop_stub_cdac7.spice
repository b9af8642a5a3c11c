* cdac7 stub for the hold_droop tests, written by hand: ideal capacitors, a behavioural switch and RC drivers as
* in the bench stub, with a vin-to-top capacitance and an off conductance for each sign of vin - top
* tests/test_hold_droop.py writes its variants by changing the .param values below

* unit, top-plate parasitic as a share of 64 units, junction on top (pF at 0 V), top-plate leak to mid-supply (S)
.param stub_cu=30f stub_parasitic=0.1 stub_junction=0 stub_plate_leak=0

* weight errors, as a share of each bit's capacitance
.param stub_error6=0 stub_error5=0 stub_error4=0 stub_error3=0 stub_error2=0 stub_error1=0 stub_error0=0

* switch: on resistance, its fall from vss to vdd as a share, off conductance, gate held on (1) or off (-1)
.param stub_ron=100 stub_slope=0 stub_leak=1e-12 stub_stuck=0

* off conductance with vin above top and with vin below top (S), vin-to-top capacitance
.param stub_leak_high=0 stub_leak_low=0 stub_feed=0

* turn-off charge: injection capacitance, its rise from vss to vdd as a share, delays of the gate and the kick
.param stub_inject=0 stub_inject_slope=0 stub_gate_tau=0 stub_kick_tau=0

* drivers: time constant of each bit on its own capacitance, and each bit's slowdown
.param stub_tau=0.25n
.param stub_slow6=1 stub_slow5=1 stub_slow4=1 stub_slow3=1 stub_slow2=1 stub_slow1=1 stub_slow0=1

.subckt stub_array top b6 b5 b4 b3 b2 b1 b0 vss
c6 top b6 {32 * stub_cu * (1 + stub_error6)}
c5 top b5 {16 * stub_cu * (1 + stub_error5)}
c4 top b4 {8 * stub_cu * (1 + stub_error4)}
c3 top b3 {4 * stub_cu * (1 + stub_error3)}
c2 top b2 {2 * stub_cu * (1 + stub_error2)}
c1 top b1 {stub_cu * (1 + stub_error1)}

* split LSB and termination, two units in series each
cs1 top mid {stub_cu * (1 + stub_error0)}
cs2 mid b0 {stub_cu * (1 + stub_error0)}
ct1 top mid_t {stub_cu}
ct2 mid_t vss {stub_cu}

* top-plate parasitic
cparasitic top vss {64 * stub_cu * stub_parasitic}
djunction vss top stub_junction_diode area={max(stub_junction, 1e-6)}
.model stub_junction_diode d is=1e-18 cjo=1p vj=0.7 m=0.5
.ends stub_array

.subckt cdac7 vin top sample d6 d5 d4 d3 d2 d1 d0 vref vdd vss
xarray top b6 b5 b4 b3 b2 b1 b0 vss stub_array

* sampling switch
rgate sample gate 1k
cgate gate vss {max(stub_gate_tau, 1e-15) / 1k}
bswitch vin top i = (v(vin) - v(top)) * (stub_leak + 0.5 * (1 + tanh((v(gate) + stub_stuck * v(vdd) - v(vdd) / 2) / 0.01)) / (stub_ron * (1 - stub_slope * ((v(vin) + v(top)) / (2 * v(vdd)) - 0.5))))
bleak top vss i = stub_plate_leak * (v(top) - v(vdd) / 2)
bdirection vin top i = (v(vin) - v(top)) * (stub_leak_high * 0.5 * (1 + tanh((v(vin) - v(top)) / 0.01)) + stub_leak_low * 0.5 * (1 - tanh((v(vin) - v(top)) / 0.01)))
cfeed vin top {max(stub_feed, 1e-21)}

* turn-off charge
rkick sample kick_raw 1k
ckick kick_raw vss {max(stub_kick_tau, 1e-15) / 1k}
bkick kick vss v = v(kick_raw) * (1 + stub_inject_slope * (v(vin) / v(vdd) - 0.5))
cinject kick top {max(stub_inject, 1e-21)}

* bottom-plate drivers
bdrive6 drive6 vss v = v(d6) * v(vref) / v(vdd)
bdrive5 drive5 vss v = v(d5) * v(vref) / v(vdd)
bdrive4 drive4 vss v = v(d4) * v(vref) / v(vdd)
bdrive3 drive3 vss v = v(d3) * v(vref) / v(vdd)
bdrive2 drive2 vss v = v(d2) * v(vref) / v(vdd)
bdrive1 drive1 vss v = v(d1) * v(vref) / v(vdd)
bdrive0 drive0 vss v = v(d0) * v(vref) / v(vdd)
r6 drive6 b6 {stub_tau * stub_slow6 / (32 * stub_cu)}
r5 drive5 b5 {stub_tau * stub_slow5 / (16 * stub_cu)}
r4 drive4 b4 {stub_tau * stub_slow4 / (8 * stub_cu)}
r3 drive3 b3 {stub_tau * stub_slow3 / (4 * stub_cu)}
r2 drive2 b2 {stub_tau * stub_slow2 / (2 * stub_cu)}
r1 drive1 b1 {stub_tau * stub_slow1 / stub_cu}
r0 drive0 b0 {stub_tau * stub_slow0 / (0.5 * stub_cu)}
.ends cdac7
