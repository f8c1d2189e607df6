=====================================
Listral: second review of the plan
=====================================

Cases from a second reading of the plan and the specification (nothing was simulated by
the reviewer). Each case that held for the plan is entered here briefly, with what the
design now does about it and the run that guards it. Figures name the run that made them.

Case 1: the gate line held only by stored charge
================================================

The plan opened the vg switch in power-down and left VGT on its decap, budgeting 1 %
droop in 100 us. The specification sets no longest gap, so a long gap, or a power-up
with PD high, leaves VGT far from vg; at PD fall the fast-charge path refills vcas only,
and VGT with its decap and Cac_in needs microseconds. The wake bench hid it by starting
on and holding PD for 2 us only. The case held for the plan.

Now: STATUS_CASE1

Case 2: the noise bench's source at the corner temperature
==========================================================

Noise figure is defined for a 290 K source; ngspice puts the source resistor at the
circuit temperature, so at 85 C the usual ratio divides by too much source noise and
reads low (a printed 9.0 dB is 9.8 dB against 290 K). The case held for the plan.

Now: STATUS_CASE2

Case 3: the PD-entry kick from a 300 ns current fall
====================================================

With the smallest choke (1.5 uH) and 36 mA falling evenly over the plan's 300 ns,
Lch*dI/dt is 0.18 V, not 0.06 V: the drain reaches about 2.07 V at 1.89 V while vcas falls,
and M2 takes nearly all of it. Keeping the kick to 0.06 V needs at least 900 ns. The
wake bench's vd_max_v also carries the tone's own peak, so it cannot isolate the kick.
The case held for the plan.

Now: STATUS_CASE3
