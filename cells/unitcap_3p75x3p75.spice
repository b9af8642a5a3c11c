* unit mim capacitor, 3.75 um plate
.subckt unitcap_3p75x3p75 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75
.ends unitcap_3p75x3p75
