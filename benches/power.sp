Listral power: supply power at the on operating point, from a transient
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
R1 p1 0 50
XCin p1 rfin cac
XCout rfout p2 cac
R2 p2 0 50
XLch vdd rfout choke
XDg vgt 0 decap
XDd vdt 0 decap
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

.control
set num_threads=1
save vdd vdd#branch
tran 0.1n 300n 0 5n
* uniform 0.1 ns grid, then plain means over index ranges (no .meas: its own
* output lines would read as figures)
linearize vdd vdd#branch
let pw = -v(vdd) * vdd#branch * 1e3
let n = length(pw)
let okn = n ge 3001
let pavg = mean(pw[1000,3000])
let plate = mean(pw[2000,3000])
let okset = okn * (abs(plate / pavg - 1) lt 0.01)
if okset > 0.5
  echo "p_mw = $&pavg"
  quit 0
end
echo "ERROR: power bench: no settled average"
quit 1
.endc
.end
