* unit cell: 4.3 um mim unit over its own inverter between vref and vss
.subckt unitinv_4p3 top in out vref vss
xc1 top out sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 out in vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends unitinv_4p3
