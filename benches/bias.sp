Listral bias bench: bias_ref and bias_mirror with four da_cell as the load, through one power-down
* The blocks start on, go down at 0.3 us for t_pd_min (5 us) and wake through a fast-charge
* window. Their idle current between refresh windows comes from the refresh bench.

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vpd pds 0 pwl(0 0 0.3u 0 0.3001u {vdd} 5.3u {vdd} 5.3001u 0)
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p

* fc as the sequencer makes it, nor(pd, done), through its output cell: done falls inside
* the power-down and rises 80 ns after PD falls, the shortest window of the sequencer's nine
* edges (PD falling just before an edge). The sequencer and its clock are left out, since
* the clock's edges cost more than the whole analog run; the count is checked by the seq
* bench.
Vdone dones 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 5.382u 0 5.3821u {vdd})
Xddone dones 0 0 vio vio done sky130_fd_sc_hd__buf_2
Xfc pd done 0 0 vdd vdd fcn sky130_fd_sc_hd__nor2_1
Xdfc fcn 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2

* bias blocks and their load
Xref vdd 0 pd init rw irefa bias_ref
Viref irefa irefm 0
Xmir vdd 0 pd fc init rw rs irefm vgt vcas osc bias_mirror
Cosc osc 0 10f
* bench decap on VGT and the gate termination to the line side
Cgt vgt 0 3n
Rgt vgt gl 50
Vdc dcell 0 {vdd}
Vicell dcell dl 0
Xc1 gl dl vcas 0 da_cell
Xc2 gl dl vcas 0 da_cell
Xc3 gl dl vcas 0 da_cell
Xc4 gl dl vcas 0 da_cell

.options klu

.control
set num_threads=1
save v(pd) v(fc) v(vgt) v(vcas) i(Vdd) i(Viref) i(Vicell)
tran 1n 6.4u 0 2n

* uniform 1 ns grid; figures from vector arithmetic, since a failed .meas keeps an old value
linearize v(pd) v(fc) v(vgt) v(vcas) i(Vdd) i(Viref) i(Vicell)
let n = length(time)
if n < 6401
  echo "ERROR: bias bench: the transient stopped early"
  quit 1
end
let vhi = vecmax(v(pd))
let big = 1
let vc = v(vcas)
let ib = -i(Vdd)
let icell = i(Vicell)

* on, 0.1 to 0.3 us: the blocks from their operating point, whose halves agree within 0.2 %
let iref_on = mean(i(Viref)[100,300])
let ib_on = mean(ib[100,300])
let vg_on = mean(v(vgt)[100,300])
let vcas_on = mean(vc[100,300])
let icell_on = mean(icell[100,300])
let icell_a = mean(icell[100,200])
let icell_b = mean(icell[200,300])
let vcas_a = mean(vc[100,200])
let vcas_b = mean(vc[200,300])
let okon = (abs(icell_a / icell_b - 1) lt 0.002) * (abs(vcas_a / vcas_b - 1) lt 0.002) * (icell_on gt 1m)
if okon < 0.5
  echo "ERROR: bias bench: the blocks are not settled on before PD rises"
  quit 1
end

* PD's edges at the pin
let pdhi = v(pd) gt vhi / 2
let tpdr = vecmin(time + big * (1 - pdhi))
let tpdf = vecmax(time * pdhi)
let okpd = (tpdr gt 0.29u) * (tpdr lt 0.31u) * (tpdf gt 5.29u) * (tpdf lt 5.31u)
if okpd < 0.5
  echo "ERROR: bias bench: PD does not rise at 0.3 us and fall at 5.3 us at the pin"
  quit 1
end

* PD rises: the cells' current, 90 % to 10 %, and its steepest fall over any 20 ns on the
* 1 ns grid from the PD edge to the end of the power-down. 20 ns is a third of the choke's
* L/R into the 25 ohm drain node, so a glitch of a few uA at the PD edge, which the choke
* does not pass, is not read as a slope.
let icn = icell / icell_on
let inpd = (time gt tpdr) * (time lt tpdf)
let t90 = vecmin(time + big * (1 - inpd * (icn lt 0.9)))
let t10 = vecmin(time + big * (1 - inpd * (icn lt 0.1)))
if t10 > tpdf
  echo "ERROR: bias bench: the cells' current does not fall under 10 % during PD"
  quit 1
end
let icell_fall_ns = (t10 - t90) * 1e9
let kr = floor(tpdr / 1n) + 1
let kf = floor(tpdf / 1n) - 21
let fall20 = (icell[kr, kf] - icell[kr + 20, kf + 20]) / 20n
let icell_didt_ma_us = vecmax(fall20) * 1e-3

* vcas empty and VGT's droop at the end of the power-down
let kend = floor(tpdf / 1n) - 2
let vcas_pd = vc[kend]
if vcas_pd > 0.05
  echo "ERROR: bias bench: vcas is not empty when PD falls"
  quit 1
end
let vgt_droop_pct = abs(v(vgt)[kend] - vg_on) / vg_on * 100

* wake: fc falls after its window; vcas to within 2 % of its on value, the last sample
* outside the band from fc's fall to the end of the run
let fchi = v(fc) gt vhi / 2
let tfcf = vecmax(time * fchi)
let okfc = (tfcf - tpdf gt 50n) * (tfcf - tpdf lt 120n)
if okfc < 0.5
  echo "ERROR: bias bench: no fast-charge window after PD falls"
  quit 1
end
let verr = abs(vc - vcas_on) / vcas_on
let late = (time gt tfcf) * (verr gt 0.02)
let tlast = vecmax(late * time)
let vcas_settle_ns = 0
if tlast > tfcf
  let vcas_settle_ns = (tlast - tfcf) * 1e9
end

let iref_ua = iref_on * 1e6
let idd_on_ma = ib_on * 1e3
echo "iref_ua = $&iref_ua"
echo "idd_on_ma = $&idd_on_ma"
echo "vg_v = $&vg_on"
echo "vcas_v = $&vcas_on"
echo "vcas_settle_ns = $&vcas_settle_ns"
echo "vgt_droop_pct = $&vgt_droop_pct"
echo "icell_fall_ns = $&icell_fall_ns"
echo "icell_didt_ma_us = $&icell_didt_ma_us"
quit 0
.endc
.end
