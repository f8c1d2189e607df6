Listral refresh: one refresh window late in a long power-down, VGT starting 2 % under the part's own vg
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice
.include benches/lib/drivers.spice

* The sequencer's refresh count as rtl/wake_seq.sv sets it by default (tests/test_refresh.py
* compares these with the RTL): a period of P oscillator cycles, a window of the last W, the
* strong path closed from A cycles after the window opens until C cycles before it ends.
.param refresh_period = 11264
.param refresh_window = 6
.param refresh_settle = 1
.param refresh_release = 1
* The deck compiles the same RTL with a period of W + 4, so that a window opens four cycles
* after the count starts, and with an init window of two clocks in place of 1024, whose clock
* edges would cost the run some 36,000 time points. Nothing else differs.
.param short_period = {refresh_window + 4}
.csparam refresh_period = {refresh_period}
.csparam refresh_window = {refresh_window}
.csparam refresh_settle = {refresh_settle}
.csparam refresh_release = {refresh_release}
.csparam short_period = {short_period}
.csparam vddv = {vdd}

Vdd vdd 0 {vdd}

* amplifier as the pdown bench wires it, quiet input; Vpvg and Vprf carry the currents of
* the macro's vgt and rfin pins, Vch the choke's current
Rs p1 0 50
XCin p1 rfinc cac
Vprf rfinc rfin 0
Vch vdd chk 0
XLch chk rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgtc 0 decap
Vpvg vgtc vgt 0
XDd vdt 0 decap

* on-state copy
* The sequencer's co-simulation runs in one analysis only, so the part's own vg with PD low
* comes from a copy of the bias blocks held on in the same transient, on a supply of its own.
* The cells carry no DC on the gate line, so the copy's vg is the part's.
Vddon vddon 0 {vdd}
Xidleon pdon fcon initon rwon rson vddon vio 0 logic_idle
Xrefon vddon 0 pdon initon rwon irefon bias_ref
Xmiron vddon 0 pdon fcon initon rwon rson irefon vgon vcason oscon bias_mirror
Cvgon vgon 0 10n
Coscon oscon 0 10f

* VGT start
* A bench switch holds VGT at 98 % of the copy's vg through the operating point and opens
* at 1 ns, so that a refresh path that does nothing leaves VGT 2 % low.
Eset vset 0 vgon 0 0.98
Sset vgtc vset sctl 0 bench_switch
Vsctl sctl 0 pwl(0 1 1n 1 1.1n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* PD high from the operating point on, which stands for a long power-down: CH's sample has
* leaked away and vcas is at 0
Vpd pds 0 {vdd}
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p

* sequencer
* The bench clock runs through the power-on reset and the two clocks of init, since the count
* is held in reset while init is high. The macro's init is held low by an output cell, since
* the run stands for a state long after the power-up, and the sequencer's fc and init are left
* open (it holds fc low through PD).
Vclk clks 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n 6)
Vrst rsts 0 {vdd}
Xdclk clks 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xdrst rsts 0 0 vio vio rstn sky130_fd_sc_hd__buf_2
Xseq clk rstn pd osc fcq initq rw rs vdd 0 wake_seq_a
Xdfc 0 0 0 vdd vdd fc sky130_fd_sc_hd__buf_2
Xdinit 0 0 0 vdd vdd init sky130_fd_sc_hd__buf_2
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

* Gear and steps of at most 5 ns, so that the count sees every trip pulse of the oscillator:
* with the trapezoidal rule or 20 ns steps the ramp rang at each trip and cycles were lost
.options method=gear

.control
set num_threads=1
let p = short_period
let w = refresh_window
let a = refresh_settle
let c = refresh_release
let pfull = refresh_period
set p = "$&p"
set w = "$&w"
set a = "$&a"
set c = "$&c"
set pfull = "$&pfull"
shell rm -f wake_seq.vvp count.txt refresh.dat
shell iverilog -g2012 -Pwake_seq.P=$p -Pwake_seq.M=2 -o wake_seq.vvp $ROOT/rtl/wake_seq.sv
echo "period $pfull window $w settle $a release $c run_period $p" > count.txt
save time v(vgtc) v(vgon) v(rfin) v(osc) v(rw) v(rs) v(pd) v(xdut.vcas) i(vdd) i(vch) i(vpvg) i(vprf) @r.xdg.rins[i] @r.xcin.rins[i]

* The run stops where the next window opens, four oscillator cycles after this one ends.
* Each stop is a condition on the sequencer's outputs, so the run's length follows the
* oscillator's period at each corner.
let thr = vddv / 2
set thr = "$&thr"
stop when v(rs) > $thr
tran 2n 60u 0 5n
delete all
stop when v(rw) < $thr
resume
delete all
stop when v(rw) > $thr
resume
let n = length(time)
let tend = time[n - 1]
if tend > 59u
  echo "ERROR: refresh bench: no whole window by 60 us"
  quit 1
end
if v(pd)[n - 1] < vddv - 0.1
  echo "ERROR: refresh bench: PD is not high"
  quit 1
end
if v(rw)[n - 1] < $thr
  echo "ERROR: refresh bench: the run did not stop where the next window opens"
  quit 1
end

* insulation resistance of VGT's decap at this corner's temperature
let rins_gohm = v(vgtc)[0] / @r.xdg.rins[i][0] * 1e-9
echo "rins_gohm = $&rins_gohm"

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata refresh.dat v(vgtc) v(vgon) v(rfin) v(osc) v(rw) v(rs) v(xdut.vcas) i(vdd) i(vch) i(vpvg) i(vprf) @r.xdg.rins[i] @r.xcin.rins[i]
quit 0
.endc
.end
