.subckt da_term a b
* 13 segments of the widest res_high_po for 36 mA at wake-up, the same poly as rs; the
* bodies sit on b, the ac-grounded end
XR0 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR1 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR2 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR3 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR4 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR5 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR6 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR7 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR8 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR9 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR10 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR11 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
XR12 a b b sky130_fd_pr__res_high_po w=5.73 l=10.2
.ends da_term
