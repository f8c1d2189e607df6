Listral linecap: the capacitance that one cell puts on each line, at 1 GHz
* Design review R9: the same C per section on both lines, with the MIM pad on the lighter
* (gate) line, so that the phase velocities match. One da_cell at its operating point
* from the real bias (bias_ref and bias_mirror), its gate fed from vg through an AC source
* (vg decoupled as VGT is), its drain at the supply through another. cin_ff and cout_ff
* are Im(Y11)/w and Im(Y22)/w at 1 GHz; the pad is the one da_core puts on each gate tap
* (cells/listral.spice: MIM 1.45 x 1.45 um); c_match_pct = |Cin + pad - Cout| / Cout.
.include cells/listral.spice

Vdd vdd 0 {vdd}
Xref vdd 0 0 0 iref bias_ref
Xmir vdd 0 0 0 0 iref vg vcas bias_mirror
Cvg vg 0 10n
Vg g vg dc 0 ac 1
Vd d vdd dc 0 ac 0
Xc g d vcas 0 da_cell
* the gate-line pad of da_core
XCp g 0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45

.control
set num_threads=1
ac lin 1 1g 1g
let yg = -vg#branch
alter Vg ac = 0
alter Vd ac = 1
ac lin 1 1g 1g
let yd = -vd#branch
let cg = imag(ac1.yg) / (2*pi*1e9) * 1e15
let co = imag(yd) / (2*pi*1e9) * 1e15
let okc = (cg gt 10) * (co gt 10)
if okc < 0.5
  echo "ERROR: linecap bench: no capacitance read"
  quit 1
end
let mpct = abs(cg - co) / co * 100
echo "cgate_ff = $&cg"
echo "cout_ff = $&co"
echo "c_match_pct = $&mpct"
quit 0
.endc
.end
