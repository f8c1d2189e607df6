Listral linecap: the capacitance that one cell puts on each line, at 1 GHz
.include cells/listral.spice
.include benches/lib/drivers.spice

* bias from the real blocks, vg decoupled as VGT is
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vg vcas osc bias_mirror
Cosc osc 0 10f
Cvg vg 0 10n

* one cell with its line pads; ac sources on the gate and on the drain in turn
Vg g vg dc 0 ac 1
Vd d vdd dc 0 ac 0
Xc g d vcas 0 da_cell

.control
set num_threads=1
ac lin 1 1g 1g
let yg = -vg#branch
alter Vg ac = 0
alter Vd ac = 1
ac lin 1 1g 1g
let yd = -vd#branch

* section capacitances and their mismatch against the drain section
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
