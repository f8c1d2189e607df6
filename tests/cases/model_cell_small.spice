* a cell of known admittances and noise for tests/test_da_model.py
.subckt da_cell g d vcas vss
C1 g m 1p
R1 m vss 1k
R2 m d 500 noisy=0
G1 d vss g vss 20m
* stands in for Cs, which the bench removes for its second cell
XCS s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
R3 s vss 10 noisy=0
.ends da_cell

.subckt da_term a b
R1 a b 50
.ends da_term

.subckt bias_ref vdd vss pd init iref
R1 iref vss 1k
.ends bias_ref

.subckt bias_mirror vdd vss pd fc init iref vg vcas
R1 vg vss 1k
.ends bias_mirror
