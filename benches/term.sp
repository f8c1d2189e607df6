Listral term: return loss of one da_term against 50 ohm
* b sits at the supply as the VGT and VDT decaps hold it, and a at the same DC level
.include cells/da_term.spice

Vb b 0 {vdd}
Vs src 0 dc {vdd} ac 1
Rs src a 50
Xt a b da_term

.control
set num_threads=1
ac lin 1 10meg 10meg
let r_low = real(50 * v(a) / (1 - v(a)))
ac lin 1 3g 3g
let rl = -20 * log10(abs(2 * v(a) - 1))
let ok = (ac1.r_low gt 30) * (ac1.r_low lt 80) * (rl gt 0)
if ok < 0.5
  echo "ERROR: term bench: termination out of any sane range"
  quit 1
end
let r_ohm = ac1.r_low
echo "r_ohm = $&r_ohm"
echo "rl_3g_db = $&rl"
quit 0
.endc
.end
