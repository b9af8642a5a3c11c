* unit mim capacitor, least plate that capm.1 allows
.subckt unitcap_1x1 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends unitcap_1x1
