Listral wake_pdstart: wake-up from an operating point solved with PD high, against an on-state copy
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice
.include benches/lib/drivers.spice

* The wake copy is solved with PD high, so vcas is empty, CH's sample has leaked and the
* reference is off, as late in a long power-down. VGT, and with it the gate line and Cac_in's
* chip side, is held at the operating point 0.3 % under the on-state copy's VGT, the most
* that the droop between two refresh windows may leave, by a bench switch that opens at
* t = 0. After the wake-up VGT returns through the strong path with a time constant of about
* a microsecond, so the tone is judged against the on-state copy in the same run.
* ngspice cannot run the sequencer's co-simulation in a second transient, so the on-state
* reference is a copy in the same run rather than an earlier analysis.
.param t_fall = 1u
.param t_gate_on = {t_fall - 300n}
.param t_end = {t_fall + 1u}
.csparam t_end = {t_end}

* no .options klu: with KLU the time step collapsed again and again in the PD-high state, and
* the run at tt took five times as long

Vdd vdd 0 {vdd}

* tone, 100 mV p-p EMF behind 50 ohm for each copy, gated on at a zero crossing 300 ns
* before PD falls; the on-state copy's reference is read at the end of the run
Venv env 0 pwl(0 0 {t_gate_on} 0 {t_gate_on + 10n} 1)
Bs s1 0 V = 50m * sin(2 * pi * 500meg * time) * v(env)
Rs s1 p1 50
XCin p1 rfin cac
Rson s1 p1on 50
XCinon p1on rfinon cac

* outputs through the choke and AC coupling into 50 ohm
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

* VGT 0.3 % under the on-state copy's, released at t = 0
Eset vset 0 vgton 0 0.997
Vrel rel 0 pwl(0 1 1n 0)
Srel vgt vset rel 0 swrel
.model swrel sw(vt=0.5 vh=0 ron=1 roff=1e15)

XLchon vdd rfouton choke
XCouton rfouton outon cac
Rlon outon 0 50
XDgon vgton 0 decap
XDdon vdton 0 decap

Vpd pds 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 100p} 0)

* bench clock and sequencer of the wake copy
* init is held low by an output cell: the operating point stands for a state long after
* the power-up window
* The clock runs through the power-on reset and two edges with PD high, which arm the
* fast-charge window, since Icarus sees no PD edge at t = 0. It stops then and runs again
* from 50 ns before PD falls to past the window.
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

* on-state copy: PD, fc and init low throughout
Xidleon pdon fcon initon rwon rson vdd vio 0 logic_idle
Xon rfinon rfouton vgton vdton vdd 0 pdon fcon initon rwon rson oscon listral
* the oscillator output's pin and wiring load
Coscon oscon 0 10f

.control
set num_threads=1
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save out outon pd vgt vgton
tran 20p $&t_end 0 1n
let npts = length(v(out))
let tlast = time[npts - 1]
if tlast < t_end - 1n
  echo "ERROR: wake_pdstart bench: the transient stopped early"
  quit 1
end

* VGT's start against the on-state copy's, from the operating point
let vgt_start_pct = (v(vgt)[0] / v(vgton)[0] - 1) * 100
if abs(vgt_start_pct + 0.3) > 0.01
  echo "ERROR: wake_pdstart bench: VGT starts $&vgt_start_pct % off the on-state copy, not -0.3 %"
  quit 1
end
let vgt_end_pct = (v(vgt)[npts - 1] / v(vgton)[npts - 1] - 1) * 100
echo "vgt_start_pct = $&vgt_start_pct"
echo "vgt_end_pct = $&vgt_end_pct"
wrdata wake.dat v(out) v(pd)
let pdon = 0 * v(pd)
wrdata wake_on.dat v(outon) pdon
quit 0
.endc
.end
