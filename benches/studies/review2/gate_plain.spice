.subckt sampler in top sn sp vdd vss w=10
xn in sn top vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
xp in sp top vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 nf=1
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

* dummies
xnd top sp top vss sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 nf=1
+ ad={0.145*w} as={0.145*w} pd={w+0.58} ps={w+0.58}
xpd top sn top vdd sky130_fd_pr__pfet_01v8 w={w/2} l=0.15 nf=1
+ ad={0.145*w} as={0.145*w} pd={w+0.58} ps={w+0.58}
.ends sampler
