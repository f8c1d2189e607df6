* a plain capacitor for the kit's MIM, so that the test cell needs no kit models
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
C1 a b {w*l*2f}
.ends sky130_fd_pr__cap_mim_m3_1
.temp 27
