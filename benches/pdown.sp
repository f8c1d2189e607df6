Listral pdown: supply current late in a long power-down, averaged over a refresh period with its window
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice
.include benches/lib/drivers.spice

* The sequencer's refresh count as rtl/wake_seq.sv sets it by default (tests/test_refresh.py
* compares these with the RTL). The deck compiles the same RTL with a period of W + 4 and an
* init window of two clocks, as the refresh bench does, and the post step scales the window's
* charge by the period of P cycles.
.param refresh_period = 11264
.param refresh_window = 6
.param refresh_settle = 1
.param refresh_release = 1
.param short_period = {refresh_window + 4}
.csparam refresh_period = {refresh_period}
.csparam refresh_window = {refresh_window}
.csparam refresh_settle = {refresh_settle}
.csparam refresh_release = {refresh_release}
.csparam short_period = {short_period}
.csparam vddv = {vdd}

Vdd vdd 0 {vdd}

* quiet input, the source resistance alone
Rs p1 0 50
XCin p1 rfin cac

* Vch carries the choke's current alone, the cells' share
Vch vdd chk 0
XLch chk rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

* on-state copy
* The sequencer's co-simulation runs in one analysis only, so the part's own vg with PD low
* comes from a copy of the bias blocks held on in the same transient, on a supply of its own.
Vddon vddon 0 {vdd}
Xidleon pdon fcon initon rwon rson vddon vio 0 logic_idle
Xrefon vddon 0 pdon initon rwon irefon bias_ref
Xmiron vddon 0 pdon fcon initon rwon rson irefon vgon vcason oscon bias_mirror
Cvgon vgon 0 10n
Coscon oscon 0 10f

* A bench switch holds VGT at the copy's vg through the operating point and opens at 1 ns,
* so that the window finds VGT where the last one left it
Eset vset 0 vgon 0 1
Sset vgt vset sctl 0 bench_switch
Vsctl sctl 0 pwl(0 1 1n 1 1.1n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* PD high from the operating point on, the settled state of a long power-down, which an
* entry reaches only after tens of us as floating nodes charge by leakage
Vpd pds 0 {vdd}
Vio vio 0 {vdd}
Xdpd pds 0 0 vio vio pd sky130_fd_sc_hd__buf_2
* pin and wiring load of the macro's PD input
Cpd pd 0 1p

* sequencer
* The bench clock runs through the power-on reset and the two clocks of init, since the count
* is held in reset while init is high. The macro's init is held low by an output cell, and the
* sequencer's fc and init are left open (it holds fc low through PD). Its leakage is added by
* the post step from Liberty.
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
shell rm -f wake_seq.vvp count.txt pdown.dat
shell iverilog -g2012 -Pwake_seq.P=$p -Pwake_seq.M=2 -o wake_seq.vvp $ROOT/rtl/wake_seq.sv
echo "period $pfull window $w settle $a release $c run_period $p" > count.txt
save time v(osc) v(rw) v(rs) v(pd) i(vdd) i(vch)

* the run stops where the next window opens, four oscillator cycles after this one ends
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
  echo "ERROR: pdown bench: no whole window by 60 us"
  quit 1
end
if v(pd)[n - 1] < vddv - 0.1
  echo "ERROR: pdown bench: PD is not high"
  quit 1
end
if v(rw)[n - 1] < $thr
  echo "ERROR: pdown bench: the run did not stop where the next window opens"
  quit 1
end

echo "note: idd_ua is the current between windows over whole oscillator cycles, plus one window's charge over P cycles, plus the sequencer's leakage from Liberty"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pdown.dat v(osc) v(rw) v(rs) i(vdd) i(vch)
quit 0
.endc
.end
