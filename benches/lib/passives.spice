* Listral bench passives: lumped models of the parts that sit outside the drawn core.
* Each is a subcircuit with the loss and parasitics that matter for the benches;
* the reason for every value stands beside it.
*
* Drain feed sizing (design review R4), from the step response of the drain node
* to the cells' 36 mA at PD fall, choke 1.5 uH, 100 nF on VDT and at the output:
* the step first flows through the 25 ohm of the two 50 ohm branches, then moves
* into the choke with tau = Lch/25 ohm = 60 ns (a large Ct cancels the RC pole
* with its zero, so the sag is nearly R*I0*exp(-t/tau)).  A 10 ns current ramp at
* 1.71 V gives a sag peak of 0.79 V (drain at 0.89 V) and 0.12 V left at 120 ns,
* 0.07 V at 150 ns.  A larger Lch only stretches tau (2.2 uH: 0.22 V at 120 ns;
* 3 uH: 0.31 V), so Lch takes its lower bound from the low end and nothing more.
* With the four da_cell at ss_cold (30.5 mA, vcas stepped in 10 ns): the drain line
* falls to 0.97 V (M2 keeps Vds >= 0.50 V, its Vdsat about 0.11 V), and is 0.10 V
* from its final level 120 ns after the step, 0.06 V after 150 ns.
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
* multilayer 100 nF.  0.16 ohm at 10 MHz.  The large value is for the wake-up:
* Cac_out is half the capacitance of the drain feed's RLC, and a large one puts
* its RC pole (25 ohm * 200 nF = 5 us) under a zero that cancels it, so no slow
* tail follows the sag.  Cac_in never recharges (vg is held through PD).
* ESR 0.1 ohm; ESL 0.1 nH with the mounting: 1.9 ohm at 3 GHz (S11 under -30 dB
* on its own), 12.6 ohm at 20 GHz.
.subckt cac a b
C1 a m1 100n
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends cac

* ---------------------------------------------------------------------------
* Termination-node decap (VGT, VDT): 100 nF broadband multilayer to ground.
* VDT: the other half of the drain feed's capacitance (see above), and it must
* hold the drain termination at AC ground down to 10 MHz (0.16 ohm against 50).
* VGT: holds vg through the power-down gap (under 1 % droop in 100 us needs the
* leakage at VGT under 100n * 11 mV / 100 us = 11 nA).
* ESR 0.1 ohm, ESL 0.1 nH: the termination sees 50 + j1.9 ohm at 3 GHz.
.subckt decap a b
C1 a m1 100n
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends decap
