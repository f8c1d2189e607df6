* Listral bench passives: lumped models of the parts outside the drawn core

* line coil, Q = 10 at 2 GHz as a series resistance held constant with frequency
* (pessimistic above 2 GHz, the worse case for stability and ring-down)
.subckt line_coil a b l=400p
L1 a m {l}
R1 m b {2*3.14159265*2e9*l/10}
.ends line_coil

* drain-line choke: 1.5 uH is the least that keeps 10 MHz within 0.3 dB, and a larger
* one only slows the wake-up sag
.subckt choke a b
L1 a m 1.5u
* winding resistance, 36 mV at 36 mA
R1 m b 1.0
* core and winding loss, keeps the self-resonance low-q
RP a b 2k
* winding capacitance, self-resonance 580 MHz
CP a b 50f
.ends choke

* insulation resistance of a class II multilayer part: 10 Gohm at 25 C, falling tenfold
* every 60 C (1 Gohm at 85 C, 121 Gohm at -40 C). ngspice scales a resistor by
* 1.01^(tce*(T - tnom)) at the circuit temperature.
.model insulation r tnom=25 tce={-1 / (60 * log10(1.01))}

* coupling capacitor, broadband multilayer: 10 nF keeps its recharge after a PD edge
* near 0.5 us
.subckt cac a b
C1 a m1 10n
Rins a m1 insulation r=10g
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends cac

* termination-node decap (VGT, VDT), same part as the coupling capacitor
.subckt decap a b
C1 a m1 10n
Rins a m1 insulation r=10g
R1 m1 m2 0.1
L1 m2 b 0.1n
.ends decap
