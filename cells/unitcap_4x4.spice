* unit mim capacitor, 4 um plate
.subckt unitcap_4x4 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends unitcap_4x4
