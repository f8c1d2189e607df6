Listral osc_dead: the refresh oscillator's first pulse with its reference found dead, PD high
.include cells/listral.spice
.include benches/lib/passives.spice

* The supply has long been up and PD is high. The operating point holds the oscillator's
* reference in its zero-current state with start at vdd, where a running reference left it,
* and the transient releases them at 0.
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xdpd vio 0 0 vio vio pd sky130_fd_sc_hd__buf_2
Cpd pd 0 1p
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdrw 0 0 0 vdd vdd rw sky130_fd_sc_hd__buf_2
Xdrs 0 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2

XDg vgt 0 decap
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
* the sequencer's clock pin
Xlo osc 0 0 vdd vdd oscq sky130_fd_sc_hd__buf_2

.ic v(xmir.xosc.pg)={vdd} v(xmir.xosc.scm)={vdd} v(xmir.xosc.scm2)={vdd}
+ v(xmir.xosc.mid)={vdd} v(xmir.xosc.mid1)={vdd} v(xmir.xosc.nb)=0 v(xmir.xosc.start)={vdd}

* time points at most 4 ns apart, as in osc_start
Vtick tick 0 pwl(0 0 10n 1 20n 0) r=0
Rtick tick 0 1k

.options method=gear

.control
set num_threads=1
save osc vdd
tran 1n 10u 0 5n
let vfinal = v(vdd)[length(time) - 1]
let vlow = 0.1 * vfinal
let vhigh = 0.9 * vfinal
let tlow = -1
let thigh = -1
meas tran tlow when v(osc)=$&vlow fall=1
if tlow > 0
  meas tran thigh when v(osc)=$&vhigh rise=1 from=$&tlow
end
if (tlow > 0) and (thigh > 0)
  let first = tlow * 1e6
else
  echo "osc_dead: no low pulse of osc within 10 us"
  let first = 10
end
echo "osc_dead_us = $&first"
quit 0
.endc
.end
