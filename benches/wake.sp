Listral wake: 500 MHz tone through a power-down gap; PD rises at 1 us, falls at 3 us
* Design reviews R2, R3, R4, R6. The run starts from the on operating point (PD low at
* t = 0), so VGT and the coupling capacitors hold their working charge, as in the product
* between bursts. A 500 MHz tone of 100 mV p-p EMF from 50 ohm runs all the while. PD
* rises at 1 us (2 us hold), falls at 3 us; wake_seq (RTL under d_cosim, 100 MHz bench
* clock) raises fc at the fall and drops it after 8 clocks. The deck writes the output at
* the 50 ohm load, PD and the drain line at RFOUT to wake.dat, and benches/wake_measure.py (post) fits each 2 ns
* cycle and prints settle_ns. The deck prints vd_max_v, the highest drain-line voltage
* at RFOUT over the run, tone included (the tone-free PD-entry kick is pdown's vd_max_v).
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
* PD: low, high from 1 us to 3 us, 100 ps edges
Vpd pd 0 pwl(0 0 1u 0 1.0001u {vdd} 3u {vdd} 3.0001u 0)
* bench clock, 100 MHz, and the sequencer (reset released before the run)
Vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
Vrst rstn 0 {vdd}
Xseq clk rstn pd fc vdd 0 wake_seq_a
Xdut rfin rfout vgt vdt vdd 0 pd fc listral

.control
set num_threads=1
* the compiled sequencer, next to the run (ngspice lower-cases .model strings)
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out pd rfout
tran 20p 3.6u 0 20p
* no .meas here: its own output lines would read as figures
let npts = length(v(rfout))
if npts < 1000
  echo "ERROR: wake bench: the transient stopped early"
  quit 1
end
let vdmax = vecmax(v(rfout))
echo "vd_max_v = $&vdmax"
wrdata wake.dat v(out) v(pd) v(rfout)
quit 0
.endc
.end
