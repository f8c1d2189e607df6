Listral bias_mm: the cells' current on and one fast-charge release, short enough for mismatch runs
.include cells/listral.spice

* supply; on from the operating point, a 20 ns PD pulse from a bench driver at 10 ns, then
* fc for 80 ns as the sequencer's output cell makes it
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vpds pds 0 pulse(0 {vdd} 10n 50p 50p 20n 1)
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p
Vfcs fcs 0 pulse(0 {vdd} 30n 50p 50p 80n 1)
Xdfc fcs 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2

* bias blocks
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f

* a bench switch empties vcas during the PD pulse, as a long power-down would
Vdis dis 0 pulse(0 {vdd} 11n 50p 50p 18n 1)
XMdis vcas dis 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* VGT decap and gate termination; four cells with their drains on a probe
Cgt vgt 0 10n
Rgt vgt gl 50
Vdc dcell 0 {vdd}
Vicell dcell dl 0
Xc1 gl dl vcas 0 da_cell
Xc2 gl dl vcas 0 da_cell
Xc3 gl dl vcas 0 da_cell
Xc4 gl dl vcas 0 da_cell

.control
set num_threads=1
save v(vcas) v(fc) i(Vicell)
tran 0.1n 210n 0 0.2n

* uniform 0.1 ns grid, figures from index ranges (no .meas lines to leak)
linearize v(vcas) v(fc) i(Vicell)
let n = length(time)
let okn = n ge 2101
if okn < 0.5
  echo "ERROR: bias_mm bench: the run stopped early"
  quit 1
end
let vc = v(vcas)
let ic = i(Vicell) * 1e3

* on values over 2 to 10 ns, from the operating point, whose halves agree within 0.2 %; they
* are also the values that the release must return to
let von = mean(vc[20,100])
let ion = mean(ic[20,100])
let oks = (abs(mean(vc[60,100]) / mean(vc[20,60]) - 1) lt 0.002) * (abs(mean(ic[60,100]) / mean(ic[20,60]) - 1) lt 0.002) * (von gt 0.5)

* fc release: the last sample with fc above half the supply
let vf = v(fc)
let fhalf = vecmax(vf) / 2
let fchi = vf gt fhalf
let tfc = fchi * time
let tfcf = vecmax(tfc)
let okf = (tfcf gt 90e-9) * (tfcf lt 130e-9)

* vcas emptied by the end of the PD pulse
let oke = vc[295] lt 0.05

* vcas settling: the last sample after the release with vcas outside 2 % of its on value
let verr = abs(vc - von) / von
let late = (time gt tfcf) * (verr gt 0.02)
let tlast = vecmax(late * time)
let settle = 0
if tlast > tfcf
  let settle = (tlast - tfcf) * 1e9
end

let ok = oks * okf * oke
if ok < 0.5
  echo "ERROR: bias_mm bench: no settled on value, no empty vcas or no fc release"
  quit 1
end
echo "icells_ma = $&ion"
echo "vcas_v = $&von"
echo "vcas_settle_ns = $&settle"
quit 0
.endc
.end
