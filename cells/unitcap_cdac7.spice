* unit mim capacitor of cdac7 at the size that doc/sizing.md chose, 5.6 um
.subckt unitcap_cdac7 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
.ends unitcap_cdac7
