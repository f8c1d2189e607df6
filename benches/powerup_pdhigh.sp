Listral powerup_pdhigh: supply ramp with PD high, PD falling at t_startup, the wake-up
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

* t_startup is 15 us from the supply reaching 1.71 V; the init window has ended 3.3 us before
.param t_ramp = 10u
.param t_rst = {t_ramp + 1u}
* the supply at 1.2 V, where the clock driver's rail can pass an edge to the sequencer
.param t_por = {t_ramp * 1.2 / vdd}
.param t_startup = 15u
* PD falls on a whole tone cycle, so that the gate opens on a zero crossing
.param t_fall = {2n * ceil((t_ramp * 1.71 / vdd + t_startup) / 2n)}
.param t_gate_on = {t_fall - 300n}
.param t_end = {t_fall + 1u}
.csparam t_end = {t_end}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* tone, 100 mV p-p EMF behind 50 ohm, gated on at a zero crossing 300 ns before PD falls
Venv env 0 pwl(0 0 {t_gate_on} 0 {t_gate_on + 10n} 1)
Bs s1 0 V = 50m * sin(2 * pi * 500meg * time) * v(env)
Rs s1 p1 50
XCin p1 rfin cac

* output through the choke and AC coupling into 50 ohm
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

* PD is high from the start and follows the supply up through its driver
Vpd pds 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} 0)

* bench clock and sequencer
* The clock runs only where the sequencer needs it, as the datasheet asks of the host: 20
* cycles from t_por, from 0.5 us before rst_n rises to a few cycles past the init window,
* and again from 0.5 us before PD falls, three bursts in series. The RTL model misses the
* reset edge at power-on and takes the reset on a clock edge, which the driver on vio can
* only pass once vio is over the bridge's 0.9 V.
Vclk clks clkb pulse(0 {vdd} {t_por + 2.5n} 100p 100p 4.9n 10n 20)
Vclkb clkb clkc pulse(0 {vdd} {t_rst - 0.5u + 2.5n} 100p 100p 4.9n 10n 1080)
Vclkc clkc 0 pulse(0 {vdd} {t_fall - 0.5u + 2.5n} 100p 100p 4.9n 10n)
Vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst + 100p} {vdd})
* drivers on a rail that ramps with the supply, each a kit buffer
Vio vio 0 pwl(0 0 {t_ramp} {vdd})
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p
Xdclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xdrst rsts 0 0 vio vio rstn sky130_fd_sc_hd__buf_2
Xseq clk rstn pd osc fc init rw rs vdd 0 wake_seq_a
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

.options klu

.control
set num_threads=1
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out pd
tran 20p $&t_end 0 20n
let npts = length(v(out))
let tlast = time[npts - 1]
if tlast < t_end - 1n
  echo "ERROR: powerup_pdhigh bench: the transient stopped early"
  quit 1
end
wrdata wake.dat v(out) v(pd)
quit 0
.endc
.end
