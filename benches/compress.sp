Listral compress: output 1-dB compression at 1 GHz from a tone stepped up 1 dB every 5 ns
* the source's available power starts at -24 dBm and rises to +3 dBm; benches/compress_fit.py
* fits the fundamental in the last 3 ns of each step
* The steps end 5 dB above the highest compression point over the corners (ff_cold, between
* -3 and -2 dBm), since no figure reads a step past it. A part that compresses later fails
* the fit instead of passing.
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice

.param f0 = 1g
.param tstep = 5n
.param t0 = 5n
* EMF amplitude for -24 dBm available from 50 ohm: sqrt(8*50*1e-3*10^(-24/10))
.param a0 = 0.039905

.options klu

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
* port 1: the stepped tone, 50 ohm source resistor, AC coupling; the steps fall on zero
* crossings of the tone
Bsrc s1 0 V = a0 * pow(10, floor(max(time - t0 + 1p, 0) / tstep) / 20) * sin(2 * pi * f0 * time)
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
save p2 rfout xdut.xcore.dt xdut.xcore.d1 xdut.xcore.d2 xdut.d3 xdut.xcore.d4 xdut.vcas
* 28 steps after t0
tran 5p 145n 0 5p
linearize p2 rfout xdut.xcore.dt xdut.xcore.d1 xdut.xcore.d2 xdut.d3 xdut.xcore.d4 xdut.vcas
set wr_singlescale
set wr_vecnames
wrdata compress_out.dat p2 rfout xdut.xcore.dt xdut.xcore.d1 xdut.xcore.d2 xdut.d3 xdut.xcore.d4 xdut.vcas
quit 0
.endc
.end
