Listral osc_start: the refresh oscillator's first pulse after a supply ramp from 0 V
.include cells/listral.spice
.include benches/lib/passives.spice

* The supply ramps from 0 V with no initial condition, PD held low, and PD rises 50 us
* after the ramp ends. Three runs: ramps of 1 us, 10 us and 1 ms.
.param ramp = 1u
.param tpd = {ramp + 50u}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vio vio 0 pwl(0 0 {ramp} {vdd})
Vpd pds 0 pwl(0 0 {tpd} 0 {tpd + 0.1n} {vdd})
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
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

* time points at most 4 ns apart once PD has risen, since a longer step loses the 2 to 3 ns
* trip pulse: each corner of Vtick is a breakpoint, after which ngspice restarts from a tenth
* of the gap. The ramp before it runs on steps of up to a 200th of the ramp.
Vtick tick 0 pwl(0 0 10n 1 20n 0) r=0 td={tpd}
Rtick tick 0 1k

.options method=gear

.control
set num_threads=1
save osc pd vdd
let ramps = vector(3)
let ramps[0] = 1u
let ramps[1] = 10u
let ramps[2] = 1m
let firsts = vector(3)
let firsts[0] = -1
let firsts[1] = -1
let firsts[2] = -1
let k = 0
while k < 3
  let ramp = ramps[k]
  let tpd = ramp + 50u
  let tend = tpd + 10u
  let tmax = ramp / 200
  if tmax < 5n
    let tmax = 5n
  end
  alterparam ramp = $&ramp
  reset
  tran 1n $&tend 0 $&tmax
  let vfinal = v(vdd)[length(time) - 1]
  let vlow = 0.1 * vfinal
  let vhigh = 0.9 * vfinal
  let tlow = -1
  let thigh = -1
  meas tran tlow when v(osc)=$&vlow fall=1 from=$&tpd
  if tlow > 0
    meas tran thigh when v(osc)=$&vhigh rise=1 from=$&tlow
  end
  if (tlow > 0) and (thigh > 0)
    let firsts[k] = (tlow - tpd) * 1e6
  else
    echo "osc_start: no low pulse of osc within 10 us of PD rising after the $&ramp s ramp"
    let firsts[k] = 10
  end
  let k = k + 1
end
let fast = firsts[0]
let mid = firsts[1]
let slow = firsts[2]
let worst = vecmax(firsts)
echo "osc_start_1us_us = $&fast"
echo "osc_start_10us_us = $&mid"
echo "osc_start_1ms_us = $&slow"
echo "osc_start_us = $&worst"
quit 0
.endc
.end
