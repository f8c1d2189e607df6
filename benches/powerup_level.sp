Listral powerup_level: the slew path at the power-up replica's level, that level against vg, and PD rising inside the init window
.include cells/listral.spice

* The bias blocks with VGT's decap on vg and four cells on the gate termination: two
* operating points with PD low, init high and then low. With init high the power-up replica
* sets vg through the init switch, and the slew path must carry nothing there.
* Then a transient from the first operating point: PD rises at 0.2 us inside the init
* window, and init falls 2 us later with PD still high. VGT must keep the level that the
* window left, and the cells' current must fall as slowly as at an ordinary PD entry.
.param t_pd = 0.2u
.param t_init = {t_pd + 2u}
.param t_end = {t_pd + 5.5u}
.csparam vddv = {vdd}
.csparam t_pd = {t_pd}
.csparam t_init = {t_init}
.csparam t_end = {t_end}

Vdd vdd 0 {vdd}
* the operating points take the dc values, the transient the pwl
Vinit inits 0 dc {vdd} pwl(0 {vdd} {t_init} {vdd} {t_init + 100p} 0)
Vpd pds 0 dc 0 pwl(0 0 {t_pd} 0 {t_pd + 100p} {vdd})
* pd from a bench driver, init from the sequencer's output cell
Xdpd pds 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Cpd pd 0 1p
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit inits 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f
Cg vgt 0 10n
Rgt vgt gl 50
Vdc dcell 0 {vdd}
Vicell dcell dl 0
Xc1 gl dl vcas 0 da_cell
Xc2 gl dl vcas 0 da_cell
Xc3 gl dl vcas 0 da_cell
Xc4 gl dl vcas 0 da_cell

.control
set num_threads=1
op
if v(init) < vddv - 0.1
  echo "ERROR: powerup_level bench: init is not high"
  quit 1
end
* kept as variables, since the next operating point opens a plot of its own
let vg_x = v(vgt)
let iref_x = @m.xmir.xmn0.msky130_fd_pr__nfet_01v8[id]
let slew_x = abs(@m.xmir.xmlo.msky130_fd_pr__pfet_01v8[id])
set vg_init = $&vg_x
set iref_init = $&iref_x
set slew = $&slew_x

alter vinit dc=0
op
if v(init) > 0.1
  echo "ERROR: powerup_level bench: init is not low"
  quit 1
end
let vg_main = v(vgt)
let vgi_main = v(xmir.vgi)
let slew_off = abs(@m.xmir.xmlo.msky130_fd_pr__pfet_01v8[id])
if $iref_init < 10u
  echo "ERROR: powerup_level bench: the reference did not start"
  quit 1
end
if $vg_init < 0.5 or vgi_main < 0.5
  echo "ERROR: powerup_level bench: vg is not up"
  quit 1
end

let slew_level_ua = $slew * 1e6
let slew_off_na = slew_off * 1e9
let level_off_pct = abs($vg_init / vgi_main - 1) * 100
echo "vg_init_v = $vg_init"
echo "vgi_v = $&vgi_main"
echo "level_off_pct = $&level_off_pct"
echo "slew_level_ua = $&slew_level_ua"
echo "slew_off_na = $&slew_off_na"
set vg_on = $&vg_main

* PD rising inside the init window
save v(pd) v(init) v(vgt) v(vcas) i(Vicell)
tran 1n $&t_end 0 2n
linearize v(pd) v(init) v(vgt) v(vcas) i(Vicell)
let n = length(time)
if time[n - 1] < t_end - 1n
  echo "ERROR: powerup_level bench: the transient stopped early"
  quit 1
end
let big = 1
let icell = i(Vicell)
let icell_on = mean(icell[20,180])
let okon = (abs(mean(icell[20,100]) / mean(icell[100,180]) - 1) lt 0.002) * (icell_on gt 1m)
if okon < 0.5
  echo "ERROR: powerup_level bench: the cells are not settled on before PD rises"
  quit 1
end
let pdhi = v(pd) gt vddv / 2
let inhi = v(init) gt vddv / 2
let tpdr = vecmin(time + big * (1 - pdhi))
let tinf = vecmax(time * inhi)
let okpins = (tpdr gt t_pd) * (tpdr lt t_pd + 10n) * (tinf gt t_init) * (tinf lt t_init + 10n) * (vecmin(pdhi[300, n - 1]) gt 0.5)
if okpins < 0.5
  echo "ERROR: powerup_level bench: PD or init does not switch as planned at the pins"
  quit 1
end

* the steepest fall of the cells' current over any 20 ns, as in the bias bench, which must
* be over by the end of the run
let icn = icell / icell_on
let kr = floor(tpdr / 1n) + 1
if icn[n - 1] > 0.1
  echo "ERROR: powerup_level bench: the cells' current is not under 10 % at the end"
  quit 1
end
let fall20 = (icell[kr, n - 21] - icell[kr + 20, n - 1]) / 20n
let init_pd_didt_ma_us = vecmax(fall20) * 1e-3

* VGT and vcas over the last 100 ns
let vgt_end = mean(v(vgt)[n - 101, n - 1])
let init_pd_vcas_v = mean(v(vcas)[n - 101, n - 1])
let init_pd_vgt_err_pct = abs(vgt_end / $vg_on - 1) * 100
echo "init_pd_vgt_v = $&vgt_end"
echo "init_pd_vgt_err_pct = $&init_pd_vgt_err_pct"
echo "init_pd_vcas_v = $&init_pd_vcas_v"
echo "init_pd_didt_ma_us = $&init_pd_didt_ma_us"
quit 0
.endc
.end
