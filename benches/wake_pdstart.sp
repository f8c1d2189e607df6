Listral wake_pdstart: power-up with PD high, then wake-up; PD falls at 1 us
* The second review's case 1: the gate line must not depend on charge stored before the
* power-down. The operating point is solved with PD high, as after a power-up with PD
* high (or a gap long enough that stored charge is gone): VGT and the coupling caps sit
* wherever the power-down hold bias puts them. PD falls at 1 us; the 500 MHz tone of
* 100 mV p-p EMF runs all the while; the run ends at 2 us. benches/wake_measure.py (post)
* takes the reference from the last 100 ns, requires the 100 ns ending 300 ns earlier to
* agree with it within 1 %, and prints settle_ns from the PD fall, judged like wake's.
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

Vdd vdd 0 {vdd}
* 100 mV p-p EMF at 500 MHz behind 50 ohm, AC coupled into RFIN
Vs s1 0 sin(0 50m 500meg)
Rs s1 p1 50
XCin p1 rfin cac
* RFOUT: choke from the supply, AC coupling into the 50 ohm load
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap
* PD: high from t = 0, falls at 1 us with a 100 ps edge
Vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
* bench clock, 100 MHz, and the sequencer (reset released before the run)
Vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
Vrst rstn 0 {vdd}
Xseq clk rstn pd fc vdd 0 wake_seq_a
Xdut rfin rfout vgt vdt vdd 0 pd fc listral

.control
set num_threads=1
* the compiled sequencer, next to the run (ngspice lower-cases .model strings)
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out pd
tran 20p 2u 0 20p
let npts = length(v(out))
if npts < 1000
  echo "ERROR: wake_pdstart bench: the transient stopped early"
  quit 1
end
wrdata wake.dat v(out) v(pd)
quit 0
.endc
.end
