Listral powerup: supply ramp with PD low, the bias, VGT and the gate line against the part's own vg
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

* the supply ramps over t_ramp and the bench releases rst_n 1 us after it is up; the
* sequencer's init window of 1024 clocks then ends near 21.2 us. Rows of the 1 us ramp set
* t_ramp through their own "at".
.param t_ramp = 10u
.param t_rst = {t_ramp + 1u}
* the supply at 1.2 V, where the clock driver's rail can pass an edge to the sequencer
.param t_por = {t_ramp * 1.2 / vdd}
.param t_end = {t_rst + 12.3u}
.csparam t_end = {t_end}
.csparam t_min = {t_ramp * 1.71 / vdd}
.csparam vddv = {vdd}

Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})

* quiet input, the source resistance alone
Rs p1 0 50
XCin p1 rfin cac

* output through the choke and AC coupling into 50 ohm
XLch vdd rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap

Vpd pds 0 0

* bench clock and sequencer
* The clock runs only where the sequencer needs it, as the datasheet asks of the host: 20
* cycles from t_por, then from 0.5 us before rst_n rises to a few cycles past the init
* window. The RTL model misses the reset edge at power-on and takes the reset on a clock
* edge, which the driver on vio can only pass once vio is over the bridge's 0.9 V.
Vclk clks clkb pulse(0 {vdd} {t_por + 2.5n} 100p 100p 4.9n 10n 20)
Vclkb clkb 0 pulse(0 {vdd} {t_rst - 0.5u + 2.5n} 100p 100p 4.9n 10n 1080)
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
save v(vdd) v(vgt) v(rfin) v(xdut.vcas) v(xdut.xmir.vgi) v(init)
save @m.xdut.xmir.xmn0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmir.xmlo.msky130_fd_pr__pfet_01v8[id]
tran 20n $&t_end 0 20n
linearize
let n = length(time)
if time[n - 1] < t_end - 1n
  echo "ERROR: powerup bench: the transient stopped early"
  quit 1
end

* the init window, from the sequencer's own output
let init_hi = v(init) gt vddv / 2
let t_init = vecmax(init_hi * time)
if vecmax(init_hi) < 0.5
  echo "ERROR: powerup bench: init never rose"
  quit 1
end
if t_init > t_end - 1.5u
  echo "ERROR: powerup bench: init did not fall 1.5 us before the end of the run"
  quit 1
end

* final values over the last 200 ns
let ir = @m.xdut.xmir.xmn0.msky130_fd_pr__nfet_01v8[id]
let vg_t = v(vgt)
let vc_t = v(xdut.vcas)
let k0 = n - 11
let iref_end = mean(ir[k0, n - 1])
let vgt_end = mean(vg_t[k0, n - 1])
let vcas_end = mean(vc_t[k0, n - 1])
let vgi_end = mean(v(xdut.xmir.vgi)[k0, n - 1])
let rfin_end = mean(v(rfin)[k0, n - 1])
if iref_end < 10u
  echo "ERROR: powerup bench: the reference did not start"
  quit 1
end
if vgt_end < 0.5
  echo "ERROR: powerup bench: VGT did not charge"
  quit 1
end
if vgi_end < 0.5
  echo "ERROR: powerup bench: the replica's vgi is not up"
  quit 1
end

* slew current over the last 400 ns of the window
let isl = abs(@m.xdut.xmir.xmlo.msky130_fd_pr__pfet_01v8[id])
let last = (time gt t_init - 500n) * (time lt t_init - 100n)
if vecmax(last) < 0.5
  echo "ERROR: powerup bench: no sample in the end of the window"
  quit 1
end
let slew_end = mean(last * isl) / mean(last)

* waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.dat v(vdd) ir vc_t vg_t

* the last sample with any of the three outside 2 %, by vector arithmetic, since a `when`
* that finds no crossing would be an error
let out_iref = abs(ir / iref_end - 1) gt 0.02
let out_vgt = abs(vg_t / vgt_end - 1) gt 0.02
let out_vcas = abs(vc_t / vcas_end - 1) gt 0.02
let late = (out_iref + out_vgt + out_vcas) gt 0.5
let t_last = vecmax(late * time)
let startup_us = (t_last - t_min) * 1e6
let iref_ua = iref_end * 1e6
let vgt_err_pct = abs(vgt_end / vgi_end - 1) * 100
let rfin_err_pct = abs(rfin_end / vgi_end - 1) * 100
let slew_end_ua = slew_end * 1e6
let init_end_us = t_init * 1e6
echo "startup_us = $&startup_us"
echo "iref_ua = $&iref_ua"
echo "vgt_v = $&vgt_end"
echo "vcas_v = $&vcas_end"
echo "vgi_v = $&vgi_end"
echo "rfin_v = $&rfin_end"
echo "vgt_err_pct = $&vgt_err_pct"
echo "rfin_err_pct = $&rfin_err_pct"
echo "slew_end_ua = $&slew_end_ua"
echo "init_end_us = $&init_end_us"
quit 0
.endc
.end
