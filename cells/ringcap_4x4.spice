* 4 um unit capacitor inside a p+ substrate ring
.subckt ringcap_4x4 top bot vss
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends ringcap_4x4
