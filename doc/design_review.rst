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

Now (fixed at tt; one corner still open): bias_mirror keeps an always-on hold bias on vg
(three long pfets into three long nfet diodes, 0.35 uA at tt, inside the mirror's 1 uA of
the power-down budget), so VGT sits near vg after any gap and after a power-up with PD
high. A second wake bench, benches/wake_pdstart.sp, solves its operating point with PD
high and is judged like wake_150ns (project row wake_from_pd_start, at most 150 ns); the
bias bench prints the hold error against vg (project row vgt_hold, at most 2 %). Figures
are in the README's results table. The hold error is 4.95 % at ff_cold, over its 2 %
bound: still open, listed in signoff/pending.

Case 2: the noise bench's source at the corner temperature
==========================================================

Noise figure is defined for a 290 K source; ngspice puts the source resistor at the
circuit temperature, so at 85 C the usual ratio divides by too much source noise and
reads low (a printed 9.0 dB is 9.8 dB against 290 K). The case held for the plan.

Now (fixed): benches/noise.sp puts the source resistor at 290 K with the amplifier at the
corner temperature, and refers F to 4*k*290*50. In ngspice-45 an instance temp= on the
resistor came out 27 C off, so the deck reads the circuit temperature back and sets
dtemp = 16.85 C - T by alter; before it prints nf_1g_db it checks that a replica resistor
under the same alter makes 4*k*290*50 (within 1 %) and that a da_term makes 4kTR at the
corner temperature (within 5 %). Both ratios are printed and kept as project rows,
noise_source_290k (0.99 to 1.01) and poly_thermal_noise (0.95 to 1.05), at every corner.

Case 3: the PD-entry kick from a 300 ns current fall
====================================================

With the smallest choke (1.5 uH) and 36 mA falling evenly over the plan's 300 ns,
Lch*dI/dt is 0.18 V, not 0.06 V: the drain reaches about 2.07 V at 1.89 V while vcas falls,
and M2 takes nearly all of it. Keeping the kick to 0.06 V needs at least 900 ns. The
wake bench's vd_max_v also carries the tone's own peak, so it cannot isolate the kick.
The case held for the plan.

Now (fixed at tt; one corner still open): the budget is the slope, not the fall time. The
vcas pull-down in bias_mirror is a current limit sized so that the cells' current falls
(90 % to 10 %) over 1.32 us at tt, steepest 28.9 mA/us, 43 mV across 1.5 uH (bias bench in
the CI run of 2026-12-20; 0.79 us and 54.1 mA/us at ff_cold), and the kick is
measured in the tone-free pdown bench (pdown.vd_max_v, project row pd_entry_kick, at most
1.95 V, every corner). The wake bench still prints its own vd_max_v with the tone (project
row wake_drain_max). At ff_cold the drain reaches 1.955 V: still open, listed in
signoff/pending, together with the ss corners, where the same limit leaves too much of the
tone at the end of the 2 us power-down. A fall whose slope is held across corners is the
corners issue's work.
