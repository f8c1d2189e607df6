Listral wake: 500 MHz tone through a power-down of t_pd_min, then the wake-up, and wake-ups from three points of a refresh window
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

* The ordinary wake: PD rises at 0.25 us and is held for t_pd_min. The tone is gated off
* 2.5 us after PD rises, when the cells carry about a tenth of their current at tt, until the
* last 300 ns of the hold. The drain line peaks 100 to 160 ns after PD rises at the five
* corners, and the run checks that the drain line after the gate-off, plus the tone's last
* amplitude, stays below that peak.
.param t_rise = 0.25u
.param t_pd_min = 5u
.param t_fall = {t_rise + t_pd_min}
.param t_gate_off = {t_rise + 2.5u}
.param t_gate_on = {t_fall - 300n}
.param t_after = 600n

* PD falls in a refresh window
* Three more power-downs follow, each from the end of the previous wake-up, with rw and rs
* shaped as the sequencer's count makes them at an oscillator period of 1.5 us: rw for W = 6
* periods, rs from A = 1 period after rw rises until C = 1 period before rw falls. The
* window comes t_pd_min after PD rises, once the cells are off, as it would late in a long
* power-down. start: PD falls 100 ns after rw rises, with the reference just starting.
* middle: PD falls 3 periods into the window, with rs high and the strong path closed. end:
* PD falls 30 ns after rw falls, with the reference stopping. The tone runs only over the
* last 300 ns of each power-down and the wake-up after it.
.param t_osc = 1.5u
.param t_rise2 = {t_fall + t_after}
.param t_rw2 = {t_rise2 + t_pd_min}
.param t_fall2 = {t_rw2 + 100n}
.param t_rise3 = {t_fall2 + t_after}
.param t_rw3 = {t_rise3 + t_pd_min}
.param t_rs3 = {t_rw3 + t_osc}
.param t_fall3 = {t_rw3 + 3 * t_osc}
.param t_rise4 = {t_fall3 + t_after}
.param t_rw4 = {t_rise4 + t_pd_min}
.param t_rs4 = {t_rw4 + t_osc}
.param t_rs4_end = {t_rw4 + 5 * t_osc}
.param t_rw4_end = {t_rw4 + 6 * t_osc}
.param t_fall4 = {t_rw4_end + 30n}
.param t_end = {t_fall4 + t_after}
* the tone stops 20 ns after PD rises, so that each wake-up's record ends on a full tone
.param t_off2 = {t_rise2 + 20n}
.param t_off3 = {t_rise3 + 20n}
.param t_off4 = {t_rise4 + 20n}
.csparam t_end = {t_end}
.csparam t_gate_off = {t_gate_off}
.csparam t_gate_on = {t_gate_on}
.csparam t_off2 = {t_off2}
.csparam t_off3 = {t_off3}
.csparam t_off4 = {t_off4}
.csparam t_on2 = {t_fall2 - 300n}
.csparam t_on3 = {t_fall3 - 300n}
.csparam t_on4 = {t_fall4 - 300n}

.options klu

Vdd vdd 0 {vdd}

* tone, 100 mV p-p EMF behind 50 ohm
* Each gate edge starts on a zero crossing and ramps the amplitude over five cycles.
Venv env 0 pwl(0 1 {t_gate_off} 1 {t_gate_off + 10n} 0 {t_gate_on} 0 {t_gate_on + 10n} 1
+ {t_off2} 1 {t_off2 + 10n} 0 {t_fall2 - 300n} 0 {t_fall2 - 290n} 1
+ {t_off3} 1 {t_off3 + 10n} 0 {t_fall3 - 300n} 0 {t_fall3 - 290n} 1
+ {t_off4} 1 {t_off4 + 10n} 0 {t_fall4 - 300n} 0 {t_fall4 - 290n} 1)
Bs s1 0 V = 50m * sin(2 * pi * 500meg * time) * v(env)
Rs s1 p1 50
XCin p1 rfin cac

* output through the choke and AC coupling into 50 ohm
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

Vpd pds 0 pwl(0 0 {t_rise} 0 {t_rise + 100p} {vdd} {t_fall} {vdd} {t_fall + 100p} 0
+ {t_rise2} 0 {t_rise2 + 100p} {vdd} {t_fall2} {vdd} {t_fall2 + 100p} 0
+ {t_rise3} 0 {t_rise3 + 100p} {vdd} {t_fall3} {vdd} {t_fall3 + 100p} 0
+ {t_rise4} 0 {t_rise4 + 100p} {vdd} {t_fall4} {vdd} {t_fall4 + 100p} 0)

* bench clock and sequencer
* init is held low by an output cell: the run starts from the on operating point, long after
* the power-up window (the powerup benches cover it), so the sequencer's own init is left open
* The clock runs only where the sequencer reads it: through the power-on reset, which
* Icarus takes only on a clock edge, and from 50 ns before each PD fall to past the
* fast-charge window. Every edge is a breakpoint of the whole transient.
Vclk clks clkb pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n 5)
Vclkb clkb clkc pulse(0 {vdd} {t_fall - 50n + 2.5n} 100p 100p 4.9n 10n 20)
Vclkc clkc clkd pulse(0 {vdd} {t_fall2 - 50n + 2.5n} 100p 100p 4.9n 10n 20)
Vclkd clkd clke pulse(0 {vdd} {t_fall3 - 50n + 2.5n} 100p 100p 4.9n 10n 20)
Vclke clke 0 pulse(0 {vdd} {t_fall4 - 50n + 2.5n} 100p 100p 4.9n 10n 20)
Vrst rsts 0 {vdd}
* bench drivers on their own rail, each through a kit buffer
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p
Xdclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xdrst rsts 0 0 vio vio rstn sky130_fd_sc_hd__buf_2
Xseq clk rstn pd osc fc initq rwq rsq vdd 0 wake_seq_a
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

* refresh window
* The count would place no window in a run this short, so rw and rs come from the bench and
* the sequencer's own are left open. Each is gated by the macro's PD pin in a kit and2 on the
* macro's supply, so that it falls as the sequencer's does, as soon as PD falls.
Vrw rws 0 pwl(0 0 {t_rw2} 0 {t_rw2 + 100p} {vdd} {t_fall2 + 20n} {vdd} {t_fall2 + 20.1n} 0
+ {t_rw3} 0 {t_rw3 + 100p} {vdd} {t_fall3 + 20n} {vdd} {t_fall3 + 20.1n} 0
+ {t_rw4} 0 {t_rw4 + 100p} {vdd} {t_rw4_end} {vdd} {t_rw4_end + 100p} 0)
Vrs rss 0 pwl(0 0 {t_rs3} 0 {t_rs3 + 100p} {vdd} {t_fall3 + 20n} {vdd} {t_fall3 + 20.1n} 0
+ {t_rs4} 0 {t_rs4 + 100p} {vdd} {t_rs4_end} {vdd} {t_rs4_end + 100p} 0)
Xdrw rws pd 0 0 vdd vdd rw sky130_fd_sc_hd__and2_2
Xdrs rss pd 0 0 vdd vdd rs sky130_fd_sc_hd__and2_2

.control
set num_threads=1
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out pd rfout

* The time step is left to the truncation error, up to 5 ns, so that it grows while the
* tone is gated off. The measurement fits every cycle that it reads from the raw points.
tran 20p $&t_end 0 5n

* no .meas: its own output lines would read as figures
let npts = length(v(rfout))
let tlast = time[npts - 1]
if tlast < t_end - 1n
  echo "ERROR: wake bench: the transient stopped early"
  quit 1
end
let vdmax = vecmax(v(rfout))

* gate-off check
* The tone's amplitude only falls with the cells' current, so the drain line after the
* gate-off plus the amplitude of the last 20 ns before it bounds what the tone would add.
let last = (time ge t_gate_off - 20n) * (time lt t_gate_off)
let tone_amp = (vecmax(v(rfout) * last) + vecmax((10 - v(rfout)) * last) - 10) / 2
let quiet = (time ge t_gate_off + 30n) * (time lt t_gate_on)
let nlast = mean(last) * length(last)
let nquiet = mean(quiet) * length(quiet)
if nlast < 20
  echo "ERROR: wake bench: too few points before the tone's gate-off"
  quit 1
end
if nquiet < 20
  echo "ERROR: wake bench: too few points between the tone's gate-off and gate-on"
  quit 1
end
let bound = vecmax(v(rfout) * quiet) + tone_amp
if bound >= vdmax
  echo "ERROR: wake bench: the drain line after the tone's gate-off may exceed vd_max_v"
  echo "bound $&bound V, tone amplitude at the gate-off $&tone_amp V"
  quit 1
end
echo "note: after the gate-off the drain line and the tone's last amplitude reach $&bound V"

* The window cases enter PD with the tone off, since only their wake-ups are read. Their
* entries repeat the ordinary one from a state 600 ns after a wake-up, and the drain line
* there plus the tone's amplitude is printed for comparison, not judged.
let entries = ((time ge t_off2) * (time lt t_on2) + (time ge t_off3) * (time lt t_on3) + (time ge t_off4) * (time lt t_on4)) gt 0.5
let entry_bound = vecmax(v(rfout) * entries) + tone_amp
echo "note: the window cases' power-down entries with the tone's amplitude reach $&entry_bound V"
echo "vd_max_v = $&vdmax"
wrdata wake.dat v(out) v(pd) v(rfout)
quit 0
.endc
.end
