* 4 um unit capacitor over an nwell with its n+ ring, inside a p+ substrate ring
.subckt wellcap_4x4 top bot vdd vss
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends wellcap_4x4
