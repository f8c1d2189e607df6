Listral pd_entry: the drain line's kick at PD entry, no tone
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
* maximum is the kick alone
Vpd pds 0 pwl(0 0 0.3u 0 0.3001u {vdd})
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p

* fc and init held low by the sequencer's output cells on the macro's supply, as the sequencer
* holds them through the entry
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
save rfout pd vch#branch
tran 1n 5.3u 0 2n

* the whole run's drain-line maximum, once the cells' current has fallen under 1 % of its
* on value
linearize rfout pd vch#branch
let n = length(time)
if n < 5301
  echo "ERROR: pd_entry bench: the transient stopped early"
  quit 1
end
let ion = mean(vch#branch[100,300])
let iend = mean(vch#branch[n - 101, n - 1])
let okk = (ion gt 1m) * (iend lt 0.01 * ion) * (v(pd)[0] lt 0.1) * (v(pd)[n - 1] gt 1.5)
if okk < 0.5
  echo "ERROR: pd_entry bench: the cells' current has not fallen by the end of the run"
  quit 1
end
let vdmax = vecmax(v(rfout))
echo "vd_max_v = $&vdmax"
quit 0
.endc
.end
