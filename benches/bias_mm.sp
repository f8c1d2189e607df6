Listral bias_mm: the cells' current on, one fast-charge release and vg in each mode, short enough for mismatch runs
.include cells/listral.spice

* supply; on from the operating point, a 20 ns PD pulse from a bench driver at 10 ns, then
* fc for 80 ns as the sequencer's output cell makes it
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vpds pds 0 dc 0 pulse(0 {vdd} 10n 50p 50p 20n 1)
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p
Vfcs fcs 0 pulse(0 {vdd} 30n 50p 50p 80n 1)
Xdfc fcs 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
* init, rw and rs low through the transient, set by the operating points that follow it
Vinits inits 0 0
Vrws rws 0 0
Vrss rss 0 0
Xdinit inits 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw rws 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs rss 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2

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

* vg in each mode, each from an operating point of this sample: PD low (the on state), PD
* high with rw and rs high (a refresh window's strong-path phase, where VGT sits where the
* replica sets it), and init high with PD low (the power-up window, the slew path at the
* level). Each is judged against the sample's own on-state vg.
let vfc = vecmax(v(fc))
set vhi = "$&vfc"
save v(pd) v(init) v(rw) v(rs) v(xmir.spcb) v(vgt)
op
let okop = (v(pd) lt 0.1) * (v(init) lt 0.1) * (v(xmir.spcb) lt 0.1) * (v(vgt) gt 0.5)
if okop < 0.5
  echo "ERROR: bias_mm bench: no on state at the operating point"
  quit 1
end
* each mode is compared in the vectors of the on state's own plot
set onplot = "$curplot"
alter @vpds[dc] = $vhi
alter @vrws[dc] = $vhi
alter @vrss[dc] = $vhi
op
let okop = (v(pd) gt $vhi - 0.1) * (v(rw) gt $vhi - 0.1) * (v(rs) gt $vhi - 0.1) * (v(xmir.spcb) lt 0.1) * (v(vgt) gt 0.5)
if okop < 0.5
  echo "ERROR: bias_mm bench: the strong path is not closed in the window's operating point"
  quit 1
end
let win_err_pct = abs(v(vgt) / {$onplot}.v(vgt) - 1) * 100
set win_err = "$&win_err_pct"
alter @vpds[dc] = 0
alter @vrws[dc] = 0
alter @vrss[dc] = 0
alter @vinits[dc] = $vhi
op
let okop = (v(pd) lt 0.1) * (v(init) gt $vhi - 0.1) * (v(xmir.spcb) lt 0.1) * (v(vgt) gt 0.5)
if okop < 0.5
  echo "ERROR: bias_mm bench: the strong path is not closed in the power-up operating point"
  quit 1
end
let pu_err_pct = abs(v(vgt) / {$onplot}.v(vgt) - 1) * 100
let vg_on_v = {$onplot}.v(vgt)
echo "vg_on_v = $&vg_on_v"
echo "win_err_pct = $win_err"
echo "pu_err_pct = $&pu_err_pct"
quit 0
.endc
.end
