Listral prbs: 2.5 Gb/s PRBS7 through the amplifier, every bit recovered
* prbs_in.txt is written into the run folder by benches/prbs_check.py --write-pwl before the run
* (plain numbers: the filesource takes no unit suffixes)
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice

.options klu

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
* port 1: EMF from the stimulus file, 50 ohm source resistor, AC coupling
Asrc %v([s1]) prbs_emf
.model prbs_emf filesource (file="prbs_in.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
R1 s1 p1 50
XCin p1 rfin cac
* port 2: AC coupling into the 50 ohm load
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
shell python3 $ROOT/benches/prbs_check.py --write-pwl prbs_in.txt
save p2 rfout xdut.xcore.dt xdut.xcore.d1 xdut.xcore.d2 xdut.d3 xdut.xcore.d4 xdut.vcas
* 381 bits from 1 ns end at 153.4 ns; 2 ns more for the amplifier's delay
* The step is held at 5 ps, where a 2 ps cap read the drain peaks 0.14 mV lower at tt.
tran 2p 156n 0 5p
let npts = length(p2)
let tlast = time[npts - 1]
if tlast < 156n - 1p
  echo "ERROR: prbs bench: the transient stopped early"
  quit 1
end

* the drain line's highest point, and its highest against vcas, which M2's gate oxide and
* the drain pad's oxide carry
let vdmax = vecmax(v(rfout))
let vdvcas = vecmax(v(rfout) - v(xdut.vcas))
foreach node xdut.xcore.dt xdut.xcore.d1 xdut.xcore.d2 xdut.d3 xdut.xcore.d4
  let vdmax = max(vdmax, vecmax(v($node)))
  let vdvcas = max(vdvcas, vecmax(v($node) - v(xdut.vcas)))
end
echo "vd_max_v = $&vdmax"
echo "vd_vcas_max_v = $&vdvcas"
linearize p2
set wr_singlescale
set wr_vecnames
wrdata prbs_out.dat p2
quit 0
.endc
.end
