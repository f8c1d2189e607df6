Listral ringdown: 10 ps current kicks into G2 and D3, decay of the 5..20 GHz content
* da_core and the bias are instantiated here, because only da_core exposes g2 and d3
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice
.param kg=1m kd=0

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
Xcore rfin rfout vgt vdt vcas 0 g2 d3 da_core
Xref vdd 0 pd init rw iref bias_ref
Xmir vdd 0 pd fc init rw rs iref vgt vcas osc bias_mirror
Cosc osc 0 10f
* the kicks: current into the tap, 10 ps flat, 1 ps edges
Ikg 0 g2 pulse(0 {kg} 0.5n 1p 1p 10p 1)
Ikd 0 d3 pulse(0 {kd} 0.5n 1p 1p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save g2 d3
tran 1p 10.5n 0 1p
linearize g2 d3
wrdata ringdown_g2.dat g2 d3
alterparam kg=0
alterparam kd=1m
reset
tran 1p 10.5n 0 1p
linearize g2 d3
wrdata ringdown_d3.dat g2 d3
quit 0
.endc
.end
