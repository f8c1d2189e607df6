Listral pdown: power-down supply current and the PD-entry drain kick, no tone
* Design reviews R2, R3, R10 and the second review's case 3. The run starts from the on
* operating point (PD low at t = 0); PD rises at 1 us and is held for 20 us. idd_ua is the
* whole supply current (choke feed and bias) averaged over the last 5 us of the hold; the
* run fails unless that window's two halves agree within 10 %, so a current still falling
* is not read as settled. icells_ua is the part that the choke carries (the four cells),
* ibias_ua the rest (bias_ref and bias_mirror, through the macro's vdd pin). vd_max_v is
* the highest drain-line voltage at RFOUT over the run: the kick that the cells' falling
* current drives through the choke (Lch*dI/dt) on top of the drain's return to VDD,
* measured without the tone so that only the kick is seen.
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/wake_seq.spice

Vdd vdd 0 {vdd}
* quiet input: the source resistance alone, AC coupled into RFIN
Rs p1 0 50
XCin p1 rfin cac
* Vch: the choke's current alone, i.e. the cells' (the split of design review R10)
Vch vdd chk 0
XLch chk rfout choke
XCout rfout out cac
Rl out 0 50
XDg vgt 0 decap
XDd vdt 0 decap
Vpd pd 0 pwl(0 0 1u 0 1.0001u {vdd})
Vclk clk 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
Vrst rstn 0 {vdd}
Xseq clk rstn pd fc initq vdd 0 wake_seq_a
Xdut rfin rfout vgt vdt vdd 0 pd fc 0 listral

.control
set num_threads=1
* the compiled sequencer, next to the run (ngspice lower-cases .model strings)
shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
save rfout vdd#branch vch#branch
tran 1n 21u 0 2n
* a uniform 1 ns grid, then plain means over index ranges (no .meas: its own output
* lines would read as figures): 16..21 us, and its halves 16..18.5 and 18.5..21 us
linearize rfout vdd#branch vch#branch
let n = length(vdd#branch)
if n < 21001
  echo "ERROR: pdown bench: the transient stopped early"
  quit 1
end
let iavg = -mean(vdd#branch[16000,21000])
let ia = -mean(vdd#branch[16000,18500])
let ib = -mean(vdd#branch[18500,21000])
let okh = abs(ia/ib - 1) lt 0.1
if okh < 0.5
  echo "ERROR: pdown bench: the halves of the averaging window differ by more than 10 %"
  quit 1
end
let idd_ua = iavg*1e6
* Vch runs from vdd into the choke: a positive branch current is drawn by the cells
let icells_ua = mean(vch#branch[16000,21000])*1e6
let ibias_ua = idd_ua - icells_ua
let vdmax = vecmax(v(rfout))
echo "idd_ua = $&idd_ua"
echo "vd_max_v = $&vdmax"
echo "icells_ua = $&icells_ua"
echo "ibias_ua = $&ibias_ua"
quit 0
.endc
.end
