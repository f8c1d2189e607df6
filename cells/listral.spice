.subckt da_core rfin rfout vgt vdt vcas vss g2 d3
* g2 and d3 are ports only so that the ring-down bench can kick the lines there, since
* ngspice cannot drive a node inside an instance
* lumped sections near 55 ohm with the extracted section (305 fF at tt, 311 fF at ss_hot),
* between the terminations' 42 and 59 ohm at the corners, so that their reflections tilt
* the gain to 3 GHz about equally at ss_hot and ff_cold. The cut-off
* 1/(pi*sqrt(lsec*csec)) is 18.8 GHz at ss_hot
.param lsec = 920p

* gate line
XLg0 rfin g1 line_coil l={lsec/2}
XLg1 g1 g2 line_coil l={lsec}
XLg2 g2 g3 line_coil l={lsec}
XLg3 g3 g4 line_coil l={lsec}
XLg4 g4 gt line_coil l={lsec/2}
XTg gt vgt da_term

* drain line
XLd0 dt d1 line_coil l={lsec/2}
XLd1 d1 d2 line_coil l={lsec}
XLd2 d2 d3 line_coil l={lsec}
XLd3 d3 d4 line_coil l={lsec}
XLd4 d4 rfout line_coil l={lsec/2}
XTd dt vdt da_term

* gain cells, one instance each so that each draws its own mismatch
Xc1 g1 d1 vcas vss da_cell
Xc2 g2 d2 vcas vss da_cell
Xc3 g3 d3 vcas vss da_cell
Xc4 g4 d4 vcas vss da_cell
.ends da_core

.subckt listral rfin rfout vgt vdt vdd vss pd fc init rw rs osc
Xcore rfin rfout vgt vdt vcas vss g2 d3 da_core
Xref vdd vss pd init rw iref bias_ref
* vg reaches the gate line through the gate termination at vgt
Xmir vdd vss pd fc init rw rs iref vgt vcas osc bias_mirror
.ends listral
