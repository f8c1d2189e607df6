* Listral bench passives: lumped models of the parts that sit outside the drawn core.
* Each is a subcircuit with the loss and parasitics that matter for the benches;
* the reason for every value stands beside it.
*
* Drain feed sizing (design review R4), from the step response of the drain node
* to the cells' 36 mA at PD fall, choke 1.5 uH, 10 nF on VDT and at the output:
* the step first flows through the 25 ohm of the two 50 ohm branches, then moves
* into the choke with tau = Lch/25 ohm = 60 ns.  A 10 ns current ramp at 1.71 V
* leaves 0.15 V of sag at 120 ns (100 nF: 0.12 V; plain-ngspice step deck).
* A larger Lch only stretches tau (2.2 uH: 0.28 V at 120 ns; 3 uH: 0.39 V), so Lch
* takes its lower bound from the low end and nothing more.
* 10 nF and not 100 nF: the two 50 ohm branches recharge these caps after every PD
* edge with tau = 50 ohm * C; at 100 nF (5 us) the recharge current was still
* falling 15 us into the power-down hold, far above the cells' leakage, and the
* pdown bench refused to average it. At 10 nF (0.5 us) it is gone within 5 us, and
* the wake-up settles as fast (wake at tt: 30 ns with either).
* At PD rise Lch*dI/dt <= 0.06 V asks the cells' current to fall over at least
* 1.5 uH * 36 mA / 0.06 V = 0.9 us (linear fall).

* ---------------------------------------------------------------------------
* Line coil for the constant-k gate and drain lines.  Q = 10 at 2 GHz, the plan's
* pessimistic figure, as a series resistance R = 2*pi*2GHz*L/10 (0.52 ohm for
* 415 pH); held constant with frequency, so the loss above 2 GHz is, if anything,
* understated (the worse case for stability and ring-down), and the drain line's
* DC drop is overstated (32 mV to D1 at 30 mA; a real coil's DCR is lower).
.subckt line_coil a b l=400p
L1 a m {l}
R1 m b {2*3.14159265*2e9*l/10}
.ends line_coil

* ---------------------------------------------------------------------------
* Choke Lch: the drain line's only DC feed (review R8), a broadband conical coil.
* L = 1.5 uH: omega*L = 94 ohm at 10 MHz, 3.8 x the 25 ohm the drain line sees
* (0.3 dB); no more, because the wake-up sag decays with Lch/25 ohm.
* DCR 1 ohm: 36 mV lost at 36 mA, 1.3 mW.
* Parallel loss 2 kohm: the lossy winding and core that keep the self-resonance
* low-Q; 80 x the 25 ohm node, so under 0.1 dB of gain.
* Winding capacitance 50 fF: self-resonance 1/(2*pi*sqrt(1.5u*50f)) = 580 MHz;
* above it the choke is 50 fF on RFOUT, 1 kohm at 3 GHz.
.subckt choke a b
L1 a m 1.5u
R1 m b 1.0
RP a b 2k
CP a b 50f
.ends choke

* ---------------------------------------------------------------------------
* AC coupling capacitor (Cac_in at RFIN, Cac_out at RFOUT): a broadband
* multilayer 10 nF.  1.6 ohm at 10 MHz against 50 (under 0.02 dB).  Cac_out is half
* the capacitance of the drain feed's RLC (see above); 10 nF keeps its recharge
* after a PD edge short (tau 0.5 us).  Cac_in never recharges (vg is held through PD).
* ESR 0.1 ohm; ESL 0.1 nH with the mounting: 1.9 ohm at 3 GHz (S11 under -28 dB
* on its own), 12.6 ohm at 20 GHz.
.subckt cac a b
C1 a m1 10n
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends cac

* ---------------------------------------------------------------------------
* Termination-node decap (VGT, VDT): 10 nF broadband multilayer to ground.
* VDT: the other half of the drain feed's capacitance (see above); it holds the
* drain termination at AC ground down to 10 MHz (1.6 ohm against 50).
* VGT: AC ground of the gate termination; through a power-down gap the mirror's
* hold bias keeps it near vg (second review, case 1), so its droop does not bound
* the gap (without the hold bias, 1 % in 100 us would need under 1.1 nA on VGT).
* ESR 0.1 ohm, ESL 0.1 nH: the termination sees 50 + j1.9 ohm at 3 GHz.
.subckt decap a b
C1 a m1 10n
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends decap
