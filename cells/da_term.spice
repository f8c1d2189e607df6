* da_term: 50 ohm line termination of the Listral distributed amplifier (SKY130).
* Ports: a (line end, GT or DT), b (the AC-grounded end: VGT or VDT decap). Every body pin
* is tied to b, so the poly-to-substrate plate capacitance hangs on the line end a to the
* AC ground b (about 48 fF on a, as much on b).
*
* Same poly as da_cell's Rs (res_high_po, same width 5.73 um), so the gain, set by Rs against
* the terminations and the load, follows a ratio of res_high_po values across corners.
*
* Current: the segments are sized for 36 mA of transient current (all four cells' current
* stepping into the line at wake-up). The kit's res_high_po models hold for currents up to
* 0.5 mA per um of width (preferred 0.1 mA/um for steady current), so 36 mA needs at least
* 72 um of total width: 13 segments of 5.73 um = 74.5 um, 0.48 mA/um at 36 mA. The steady
* current is near zero (the gate line carries only gate leakage; the drain termination sits
* between the drain line and VDT, both at VDD), so the 0.1 mA/um preference is met in DC.
*
* Value: one segment = head 345.8/(5.73+0.156) = 58.8 ohm plus body 325*(l+0.247)/5.73
* ohm/um (sheet 325 ohm/sq at 30 C, tc1 5.1e-4/K); l = 10.2 um gives 650.5 ohm at 27 C,
* 13 in parallel 50.04 ohm (tt). Corners: ss_cold 55.3, ss_hot 58.5, ff_cold 41.7,
* ff_hot 44.1 ohm (res high and low move sheet +45/-48 ohm/sq and heads +-12.5 %).

.subckt da_term a b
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
