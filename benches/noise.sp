Listral noise: noise figure at 1 GHz from .noise, 50 ohm source at 290 K
* the source resistor is altered to 290 K once the circuit temperature is read back,
* because an instance temp= comes out 27 C off in ngspice-45
* the 50 ohm load is noiseless: its noise belongs to the next stage
* no KLU: it breaks .noise
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice
.options sparse

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
* port 1: EMF V1 behind the 50 ohm source resistor (set to 290 K below)
V1 s1 0 dc 0 ac 1
R1 s1 p1 50
XCin p1 rfin cac
* port 2: AC coupling into the noiseless 50 ohm load
XCout rfout p2 cac
R2 p2 0 50 noisy=0
XLch vdd rfout choke
XDg vgt 0 decap
XDd vdt 0 decap
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

* isolated checks, driven by Vchk through noiseless transconductors
Vchk cin 0 dc 0 ac 1
Gt 0 nt cin 0 1m
Xtchk nt 0 da_term
Gr 0 nr cin 0 1m
Rchk nr 0 50

.control
set num_threads=1
* Results are copied into the const plot, which every later plot sees; a flag that
* was never set stays 0, and an undefined one makes the final test false.
op
let tcv = @R1[temp]
set pl = $curplot
setplot const
let tc = {$pl}.tcv
let okt = 0
let okr = 0
let okf = 0
setplot $pl
alter R1 dtemp = 16.85 - tc
alter Rchk dtemp = 16.85 - tc
* check 1: res_high_po thermal noise against 4kTR at the corner temperature
ac lin 1 1meg 1meg
let rl = mag(v(nt)) / 1m
set pl = $curplot
setplot const
let rterm = {$pl}.rl
setplot $pl
noise v(nt) Vchk lin 1 1g 1g
let rat = onoise_spectrum^2 / (4*boltz*(tc + 273.15)*rterm)
set pl = $curplot
setplot const
let ratio_t = {$pl}.rat
let okt = abs(ratio_t - 1) lt 0.05
setplot $pl
* check 2: the source resistor is at 290 K
noise v(nr) Vchk lin 1 1g 1g
let rat = onoise_spectrum^2 / (4*boltz*290*50)
set pl = $curplot
setplot const
let ratio_r = {$pl}.rat
let okr = abs(ratio_r - 1) lt 0.01
setplot $pl
* the noise figure at 1 GHz
noise v(p2) V1 lin 1 1g 1g
let nfl = 10*log10(inoise_spectrum^2 / (4*boltz*290*50))
let okl = abs(real(frequency)/1e9 - 1) lt 1e-6
set pl = $curplot
setplot const
let nfdb = {$pl}.nfl
let okf = {$pl}.okl
setplot $pl
* the band's lower edge and 10 MHz, each a single point so that the grid is exact
let nf30 = -1000
let nf10 = -1000
let ok30 = 0
let ok10 = 0
setplot $pl
noise v(p2) V1 lin 1 30meg 30meg
let nfl = 10*log10(inoise_spectrum^2 / (4*boltz*290*50))
let okl = abs(real(frequency)/30e6 - 1) lt 1e-6
set pl = $curplot
setplot const
let nf30 = {$pl}.nfl
let ok30 = {$pl}.okl
setplot $pl
noise v(p2) V1 lin 1 10meg 10meg
let nfl = 10*log10(inoise_spectrum^2 / (4*boltz*290*50))
let okl = abs(real(frequency)/10e6 - 1) lt 1e-6
set pl = $curplot
setplot const
let nf10 = {$pl}.nfl
let ok10 = {$pl}.okl
setplot $pl
* NF against frequency, for the band's largest and the datasheet plot
noise v(p2) V1 dec 20 10meg 10g
* a sweep ends in its integrated-noise plot, so the spectrum is the plot before it
setplot previous
let nf_db = 10*log10(inoise_spectrum^2 / (4*boltz*290*50))
let fr = real(frequency)
let inband = (fr ge 30e6) * (fr le 3.0001e9)
let nfband = vecmax(nf_db * inband - 1000 * (1 - inband))
let nband = mean(inband) * length(inband)
set pl = $curplot
setplot const
let nfmax = {$pl}.nfband
let okb = {$pl}.nband ge 40
if nf30 > nfmax
  let nfmax = nf30
end
setplot $pl
set wr_singlescale
set wr_vecnames
wrdata nf_sweep.dat nf_db
echo "note: termination noise ratio $&ratio_t at $&rterm ohm, source noise ratio $&ratio_r"
let okall = okt * okr * okf * ok30 * ok10 * okb
if okall > 0.5
  echo "nf_1g_db = $&nfdb"
  echo "nf_max_db = $&nfmax"
  echo "nf_10m_db = $&nf10"
  echo "src_noise_ratio = $&ratio_r"
  echo "term_noise_ratio = $&ratio_t"
  quit 0
end
echo "ERROR: noise bench check failed (termination $&okt, source $&okr, grid $&okf $&ok30 $&ok10 $&okb)"
quit 1
.endc
.end
