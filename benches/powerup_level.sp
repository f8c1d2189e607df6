Listral powerup_level: the slew path at the power-up replica's level, and that level against vg
.include cells/bias_ref.spice
.include cells/bias_mirror.spice

* The bias blocks alone, with VGT's decap on vg: two operating points with PD low, init
* high and then low. With init high the power-up replica sets vg through the init switch,
* and the slew path must carry nothing there.
.csparam vddv = {vdd}

Vdd vdd 0 {vdd}
Vinit inits 0 {vdd}
* pd from a bench driver, init from the sequencer's output cell
Xdpd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Cpd pd 0 1p
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit inits 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f
Cg vgt 0 10n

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
quit 0
.endc
.end
