Listral wake_short: a 300 ns PD pulse, shorter than the turn-off, then the wake-up
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

.param t_rise = 0.25u
.param t_fall = {t_rise + 300n}
.param t_end = {t_fall + 600n}
.csparam t_end = {t_end}

Vdd vdd 0 {vdd}

* tone, 100 mV p-p EMF behind 50 ohm
Vs s1 0 sin(0 50m 500meg)
Rs s1 p1 50
XCin p1 rfin cac

* output through the choke and AC coupling into 50 ohm
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

Vpd pds 0 pwl(0 0 {t_rise} 0 {t_rise + 100p} {vdd} {t_fall} {vdd} {t_fall + 100p} 0)

* bench clock and sequencer
* init is held low by an output cell: the run starts from the on operating point, long after
* the power-up window (the powerup benches cover it), so the sequencer's own init is left open
* The clock runs only through the power-on reset, which Icarus takes only on a clock edge,
* and from 50 ns before PD falls to past the fast-charge window.
Vclk clks clkb pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n 5)
Vclkb clkb 0 pulse(0 {vdd} {t_fall - 50n + 2.5n} 100p 100p 4.9n 10n 20)
Vrst rsts 0 {vdd}
* bench drivers on their own rail, each through a kit buffer
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p
Xdclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xdrst rsts 0 0 vio vio rstn sky130_fd_sc_hd__buf_2
Xseq clk rstn pd osc fc initq rw rs vdd 0 wake_seq_a
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

.control
set num_threads=1
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out pd rfout
tran 20p $&t_end 0 1n
let npts = length(v(out))
let tlast = time[npts - 1]
if tlast < t_end - 1n
  echo "ERROR: wake_short bench: the transient stopped early"
  quit 1
end
let vdmax = vecmax(v(rfout))
echo "vd_max_v = $&vdmax"
wrdata wake.dat v(out) v(pd)
quit 0
.endc
.end
