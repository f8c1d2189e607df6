Listral osc: the refresh oscillator alone, its period, current and start-up
.include cells/bias_mirror.spice

* The supply ramps in 1 us. In the first run en rises at 60 us, once the reference has
* nearly settled; in the second en is high from the start, on the ramping supply.
.param ten = 60u
Vdd vdd 0 pwl(0 0 1u {vdd})
Vio vio 0 pwl(0 0 1u {vdd})
Ven ens 0 pwl(0 0 {ten} 0 {ten + 0.1n} {vdd})
Xden ens 0 0 vio vio en sky130_fd_sc_hd__buf_2
Xosc vdd 0 en osc bias_osc
* the wire across bias_mirror, as its wire load, and the sequencer's clock pin
Cosc osc 0 23f

.options method=gear

.control
set num_threads=1
save osc en vdd vdd#branch
tran 0.5n 92u 0 2n

* every edge of osc, rising and falling, through half the supply
let vhalf = 0.5 * v(vdd)[length(time) - 1]
let ten = 60u
let nedge = 12
let rises = vector(nedge)
let falls = vector(nedge)
let k = 0
while k < nedge
  let rises[k] = -1
  let falls[k] = -1
  let k = k + 1
end
let k = 0
while k < nedge
  let r = -1
  let f = -1
  let kk = k + 1
  meas tran r when v(osc)=$&vhalf rise=$&kk from=$&ten
  meas tran f when v(osc)=$&vhalf fall=$&kk from=$&ten
  let rises[k] = r
  let falls[k] = f
  let k = k + 1
end
if (vecmin(rises) < 0) or (vecmin(falls) < 0)
  echo "ERROR: osc bench: fewer than 12 rising and falling edges of osc after en rose"
  quit 1
end

* idle current with en low, and the current averaged over cycles 7 to 11
* a positive sentinel, since a drawn current is negative and a failed measure keeps it
let ioff = 1
let ion = 1
let t0 = ten - 4u
meas tran ioff avg vdd#branch from=$&t0 to=$&ten
let ra = rises[6]
let rb = rises[10]
meas tran ion avg vdd#branch from=$&ra to=$&rb
if (ioff gt 0) or (ion gt 0)
  echo "ERROR: osc bench: the supply current was not measured"
  quit 1
end

* period: the mean of cycles 7 to 11; settling: the first rising edge from which every
* period is within 2 % of that
let period = (rises[10] - rises[6]) / 4
let settle = -1
let k = nedge - 2
while k ge 0
  let p = rises[k + 1] - rises[k]
  if abs(p / period - 1) gt 0.02
    break
  end
  let settle = rises[k] - ten
  let k = k - 1
end
if settle < 0
  echo "ERROR: osc bench: the period did not settle within 2 %"
  quit 1
end
* the first full-swing edge after en rises, and the shortest low pulse
let first = rises[0] - ten
let k = 1
let lowest = 1
while k < nedge
  let w = rises[k] - falls[k - 1]
  if w < lowest
    let lowest = w
  end
  let k = k + 1
end
let period_us = period * 1e6
let idd_na = -ion * 1e9
let idd_off_na = -ioff * 1e9
let first_us = first * 1e6
let settle_us = settle * 1e6
let low_ns = lowest * 1e9
set period_us = "$&period_us"
set idd_na = "$&idd_na"
set idd_off_na = "$&idd_off_na"
set first_us = "$&first_us"
set settle_us = "$&settle_us"
set low_ns = "$&low_ns"

* second run: en high on the ramping supply; the first rising edge after the supply
* reaches 1.71 V
alterparam ten = 0
reset
tran 0.5n 30u 0 2n
let vhalf = 0.5 * v(vdd)[length(time) - 1]
let tup = -1
let rup = -1
let rlast = -1
meas tran tup when v(vdd)=1.7 rise=1
meas tran rup when v(osc)=$&vhalf rise=1 from=1u
meas tran rlast when v(osc)=$&vhalf rise=10 from=1u
if (tup < 0) or (rup < 0) or (rlast < 0)
  echo "ERROR: osc bench: no steady oscillation after a 1 us supply ramp with en high"
  quit 1
end
let ramp_us = (rup - tup) * 1e6

echo "period_us = $period_us"
echo "idd_na = $idd_na"
echo "idd_off_na = $idd_off_na"
echo "start_us = $first_us"
echo "settle_us = $settle_us"
echo "low_pulse_ns = $low_ns"
echo "ramp_start_us = $&ramp_us"
quit 0
.endc
.end
