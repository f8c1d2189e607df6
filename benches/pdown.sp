Listral pdown: power-down supply current and the PD-entry drain kick, no tone
.include cells/listral.spice
.include benches/lib/passives.spice

Vdd vdd 0 {vdd}

* quiet input, the source resistance alone
Rs p1 0 50
XCin p1 rfin cac

* Vch carries the choke's current alone, the cells' share
Vch vdd chk 0
XLch chk rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

* PD rises at 0.3 us from the on operating point, without the tone, so that the drain-line
* maximum is the kick alone; the second run holds it high from its operating point
Vpd pds 0 pwl(0 0 0.3u 0 0.3001u {vdd})
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p

* fc and init held low by the sequencer's output cells on the macro's supply. The sequencer
* holds fc low through PD and its leakage is added by the post step, so its model and clock
* are left out.
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f
* the sequencer's refresh outputs, idle
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2

.options klu

.control
set num_threads=1
save rfout pd vdd#branch vch#branch
tran 1n 5.3u 0 2n

* the kick: the whole run's drain-line maximum, once the cells' current has fallen under
* 1 % of its on value
linearize rfout pd vch#branch
let n = length(time)
if n < 5301
  echo "ERROR: pdown bench: the entry transient stopped early"
  quit 1
end
let ion = mean(vch#branch[100,300])
let iend = mean(vch#branch[n - 101, n - 1])
let okk = (ion gt 1m) * (iend lt 0.01 * ion) * (v(pd)[0] lt 0.1) * (v(pd)[n - 1] gt 1.5)
if okk < 0.5
  echo "ERROR: pdown bench: the cells' current has not fallen by the end of the entry run"
  quit 1
end
let vdmax = vecmax(v(rfout))
let vhi = v(pd)[n - 1]
* a control variable, since the next run starts a plot without these vectors
set vd_max = "$&vdmax"

* The current: PD high from the operating point, averaged over 0.2 to 2 us on a 10 ns grid.
* The operating point is the settled state, which an entry reaches only after tens of us
* as floating nodes charge by leakage; the two halves of the window must agree, so that a
* failed operating point (solved as a transient) is not read as settled.
alter @vpd[pwl] = [ 0 $&vhi 1 $&vhi ]
tran 10n 2u 0 10n
linearize vdd#branch vch#branch
let m = length(time)
if m < 201
  echo "ERROR: pdown bench: the power-down transient stopped early"
  quit 1
end
let ia = -mean(vdd#branch[20,110])
let ib = -mean(vdd#branch[110,200])
let okh = (abs(ia / ib - 1) lt 0.02) * (ia gt 0)
if okh < 0.5
  echo "ERROR: pdown bench: the halves of the averaging window differ by more than 2 %"
  quit 1
end
* the transistors' share; the post step adds the sequencer's leakage and prints idd_ua
let idd_t = -mean(vdd#branch[20,200]) * 1e6
* a positive Vch current is drawn by the cells
let icells_ua = mean(vch#branch[20,200]) * 1e6
let ibias_ua = idd_t - icells_ua
echo "idd_transistors_ua = $&idd_t"
echo "vd_max_v = $vd_max"
echo "icells_ua = $&icells_ua"
echo "ibias_ua = $&ibias_ua"
quit 0
.endc
.end
