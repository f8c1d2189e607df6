* Listral top level: four-section distributed amplifier with its bias.
* Not a leaf: the leaf cells (da_cell, da_term, bias_ref, bias_mirror) come from
* their own files, the line coils from benches/lib/passives.spice (bench models).
*
* Two levels, so that a bench can reach the line taps:
*   da_core  the lines, the four cells and the two terminations; g2 and d3 are
*            ports only so that the ring-down bench can kick the gate line at G2
*            and the drain line at D3 (ngspice cannot drive a node inside a
*            subcircuit instance from outside).  Every other bench leaves them
*            alone by using listral.
*   listral  da_core with bias_ref and bias_mirror; vg of the mirror is VGT.
*
* Lines: constant-k lumped sections, the same C on both lines, L = Z0^2 * C.
*   Cell capacitance at tt, from .ac on da_cell with the drain at 1.8 V, vg 1.14 V,
*   vcas 1.45 V (wire loads included): Cin = 161 fF at the gate (Cgs reduced by the
*   degeneration, plus Cgd and Cgb), Cout = 166 fF at the drain (M2, twice as wide).
*   The gate line is the lighter: a 5.1 fF MIM pad at each gate tap gives both lines
*   Csec = 166 fF, so both have the same delay per section, sqrt(L*C) = 8.3 ps, and the
*   cells' currents add in phase on the drain line.
*   Lg = Ld = 50^2 * 166 fF = 415 pH.
*   Cut-off 1/(pi*sqrt(L*C)) = 1/(pi*50*166f) = 38 GHz at tt; at ss_hot (cap high,
*   85 C) Cin is 159 fF + 6.4 fF of pad and Cout 170 fF: 1/(pi*sqrt(415p*170f)) = 38 GHz, far above
*   the 12 GHz floor; the high cut-off keeps the lines' image impedance within 0.4 %
*   of 50 ohm to 3 GHz, and the Bragg ripple out of the band.
*   End sections are halves (Lg/2, Ld/2) as drawn: the ports and terminations see the
*   mid-series image impedance, 50 ohm * sqrt(1 - (f/fc)^2).
*   If da_cell changes, measure Cin and Cout again and set lsec and the pads here.

.subckt da_core rfin rfout vgt vdt vcas vss g2 d3
* Line coils: Z0^2 * Csec; halves at the ends.  Q = 10 at 2 GHz (passives.spice).
.param lsec = 415p
* Gate line  G0(rfin) -Lg/2- G1 -Lg- G2 -Lg- G3 -Lg- G4 -Lg/2- GT
XLg0 rfin g1 line_coil l={lsec/2}
XLg1 g1 g2 line_coil l={lsec}
XLg2 g2 g3 line_coil l={lsec}
XLg3 g3 g4 line_coil l={lsec}
XLg4 g4 gt line_coil l={lsec/2}
* Gate termination: 50 ohm to VGT, which carries vg from the mirror and the bench decap.
XTg gt vgt da_term
* Drain line  DT -Ld/2- D1 -Ld- D2 -Ld- D3 -Ld- D4 -Ld/2- D5(rfout)
XLd0 dt d1 line_coil l={lsec/2}
XLd1 d1 d2 line_coil l={lsec}
XLd2 d2 d3 line_coil l={lsec}
XLd3 d3 d4 line_coil l={lsec}
XLd4 d4 rfout line_coil l={lsec/2}
* Drain termination: 50 ohm to VDT (bench decap); no DC flows in it, the choke feeds the line.
XTd dt vdt da_term
* Four gain cells, each its own instance so that each draws its own mismatch.
Xc1 g1 d1 vcas vss da_cell
Xc2 g2 d2 vcas vss da_cell
Xc3 g3 d3 vcas vss da_cell
Xc4 g4 d4 vcas vss da_cell
* Phase-velocity pads on the lighter (gate) line: Cout - Cin = 5 fF; MIM at 2 fF/um^2
* on (w+0.15)*(l+0.15) um: 1.45 x 1.45 um gives 5.1 fF.
XCp1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCp2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCp3 g3 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
XCp4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
.ends da_core

.subckt listral rfin rfout vgt vdt vdd vss pd fc init
* The core; g2 and d3 are plain internal nets here.
Xcore rfin rfout vgt vdt vcas vss g2 d3 da_core
* Reference current for the mirror; PD stops it.
Xref vdd vss pd init iref bias_ref
* Gate-line DC (vg, onto VGT through the gate termination) and the cascode bias;
* PD holds vg and pulls vcas down; fc fast-charges vcas at wake-up.
Xmir vdd vss pd fc init iref vgt vcas bias_mirror
.ends listral
