Listral sparam: S-parameters 10 MHz to 20 GHz, 50 ohm ports, stability factor mu
* each port is a 2 V EMF behind 50 ohm, so the incident wave is 1: S11 = V(p1) - 1, S21 = V(p2)
* the bands meet at 10^9.7 Hz so that 100 MHz is point 50 of the low band
* 200 points a decade above 5 GHz so that narrow dips of mu are not stepped over
* the high band stops at 19.95 GHz, so 20 GHz itself is a one-point run of its own, written
* to a file of its own so that the touchstone files end there
.include cells/listral.spice
.include benches/lib/passives.spice
.include benches/lib/drivers.spice

* supply, power-down off, fast charge off
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Xidle pd fc init rw rs vdd vio 0 logic_idle
* port 1: 50 ohm source, AC coupling into RFIN
V1 s1 0 dc 0 ac 2
R1 s1 p1 50
XCin p1 rfin cac
* port 2: AC coupling from RFOUT into the 50 ohm load
XCout rfout p2 cac
R2 p2 s2 50
V2 s2 0 dc 0 ac 0
* choke from the supply onto the drain line's RFOUT end
XLch vdd rfout choke
* termination-node decaps
XDg vgt 0 decap
XDd vdt 0 decap
Xdut rfin rfout vgt vdt vdd 0 pd fc init rw rs osc listral
* the oscillator output's pin and wiring load
Cosc osc 0 10f

.control
set num_threads=1
save p1 p2
ac dec 50 10meg 5.01187234g
ac dec 200 5.01187234g 20g
ac lin 1 20g 20g
alter V1 ac = 0
alter V2 ac = 2
ac dec 50 10meg 5.01187234g
ac dec 200 5.01187234g 20g
ac lin 1 20g 20g
* ac1/ac2/ac3: port 1 driven (low band, high band, 20 GHz); ac4/ac5/ac6: port 2 driven
setplot ac1
let s11 = p1 - 1
let s21 = p2
let s12 = ac4.p1
let s22 = ac4.p2 - 1
setplot ac2
let s11 = p1 - 1
let s21 = p2
let s12 = ac5.p1
let s22 = ac5.p2 - 1
setplot ac3
let s11 = p1 - 1
let s21 = p2
let s12 = ac6.p1
let s22 = ac6.p2 - 1
* Edwards-Sinsky mu on every band
foreach pl ac1 ac2 ac3
  setplot $pl
  let dd = s11*s22 - s12*s21
  let c11 = real(s11) - j(imag(s11))
  let mu = (1 - mag(s11)^2) / (mag(s22 - dd*c11) + mag(s12*s21))
  let s11db = db(s11)
  let s21db = db(s21)
  let s12db = db(s12)
  let s22db = db(s22)
end
* figures from the low band (10 MHz..5 GHz); every flag lives in ac1
setplot ac1
let fr = real(frequency)
* index of 100 MHz: 50 points a decade from 10 MHz puts it at index 50
let i100 = 50
let ok100 = abs(fr[i100] / 100e6 - 1) lt 1e-6
let s21_100m = s21db[i100]
let in3 = fr le 3.0001e9
let in4 = fr le 4.0001e9
let dev = abs(s21db - s21_100m)
let flat3 = vecmax(dev * in3)
let flat4 = vecmax(dev * in4)
* return losses: largest over 10 MHz..3 GHz (dB values are negative: shift before masking)
let s11m = vecmax((s11db + 1000) * in3) - 1000
let s22m = vecmax((s22db + 1000) * in3) - 1000
let mulo = vecmin(mu)
let muhi = vecmin(ac2.mu)
let mu20 = ac3.mu
let mumin = mulo
if muhi < mumin
  let mumin = muhi
end
if mu20 < mumin
  let mumin = mu20
end
* the runs must have produced the whole grid, 20 GHz included
let okgrid = (length(fr) ge 135) * (length(ac2.frequency) ge 121)
let ok20 = abs(real(ac3.frequency) / 20e9 - 1) lt 1e-6
* S-parameters for the plot script (frequency, then re/im of each)
set wr_singlescale
set wr_vecnames
setplot ac3
wrdata sparam_20g.dat s11 s21 s12 s22
setplot ac2
wrdata sparam_hi.dat s11 s21 s12 s22
setplot ac1
wrdata sparam_lo.dat s11 s21 s12 s22
* an undefined or failed flag makes the test false: no figure without every check
let okall = ok100 * okgrid * ok20
if okall > 0.5
  echo "s21_100m_db = $&s21_100m"
  echo "flat_3g_db = $&flat3"
  echo "flat_4g_db = $&flat4"
  echo "s11_max_db = $&s11m"
  echo "s22_max_db = $&s22m"
  echo "mu_min = $&mumin"
  echo "mu_20g = $&mu20"
  quit 0
end
echo "ERROR: sparam bench failed (100 MHz point $&ok100, grid $&okgrid, 20 GHz point $&ok20)"
quit 1
.endc
.end
