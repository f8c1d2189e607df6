# Listral design notes

Each design failure met, with its cause and fix, newest last. Figures name the run that
made them; "tt" means `signoff sim signoff/listral.toml BENCH --corner tt` unless a
plain-ngspice deck is named.

## Sizing

### Gain cell

M1 is 198/0.15 um in 66 fingers of 3 um and runs at 3.77 mA at tt in moderate inversion:
gm 41.3 mS, gm/Id 11 S/A. Rs is ten res_high_po segments of 5.73/0.51 um in parallel,
10.16 ohm at tt, so gm*Rs is 0.42 and the effective transconductance gm/(1 + gds/gm2 +
(gm + gmbs + gds)*Rs) about 25 mS. The source takes the 33 inner diffusion strips, so that
the smaller junction sits on node s, where it acts as Cs. With both-end gate contacts the
poly gate resistance, which the model leaves out, stays near 2 ohm.

M2 is 300/0.15 um in 100 fingers, 1.5 times M1, which keeps the drain capacitance of the
earlier cell. Its drain takes the 50 inner strips.

Junction areas follow from nf fingers of width W/nf with every source or drain strip
0.29 um long: area = strips*(W/nf)*0.29 and perimeter = strips*2*(W/nf + 0.29) (permod = 1).

One Rs segment is 58.8 ohm of heads plus about 43 ohm of body. The termination uses the
same poly, so the gain follows a ratio of two res_high_po values over the corners. The
3.77 mA over 57.3 um of width is 0.066 mA/um, inside the model's 0.5 mA/um.

Cs is a 6.3 x 6.3 um MIM (83.2 fF at tt), 37 % of the 222 fF on node s of the extraction,
with x = gm*Rs*Csrc/Cgs at most 0.7 at every corner on the extraction at the corner's own
bias (section "The re-centred cell").

The local vcas decap is two 25 x 25 um MIMs, 2.5 pF at tt: 0.6 ohm at 100 MHz, and small
enough that the four cells' 10 pF charge within the wake-up window.

### Line pads and coils

Each cell carries a 4.3 um MIM (37 fF) on g and a pfet_01v8 of 30/0.5 um in accumulation on
d, with its well, source and drain on vcas, so that the gate section (Cgs under degeneration
and a MIM) and the drain section (M2's drain junction and the pad's oxide) move together
over the corners and no oxide carries the drain line against vss (notes 66 and 67). The
extracted section is 303 fF at tt. lsec is 920 pH, which puts the lines near 55 ohm,
between the terminations' 42 and 59 ohm over the corners. The cut-off
1/(pi*sqrt(L*C)) is 18.8 GHz at ss_hot.

### Termination

da_term is 13 res_high_po segments of w = 5.73 um and l = 10.2 um in parallel. One
segment is 58.8 ohm of heads plus 325*(l + 0.247)/5.73 ohm of body, 650.5 ohm at 27 C, and
13 give 50.04 ohm at tt (55.3 ss_cold, 58.5 ss_hot, 41.7 ff_cold, 44.1 ff_hot). The 36 mA
that the four cells can step into a line at wake-up needs at least 72 um of width at the
kit's 0.5 mA/um, and 13 segments give 74.5 um. In DC the gate termination carries only gate
leakage and the drain termination sits between two nodes at VDD.

### Bench passives

The line coil's loss is a series resistance for Q = 10 at 2 GHz (0.52 ohm for 415 pH),
held constant with frequency, so it understates the loss above 2 GHz, the worse case for
stability and ring-down, and overstates the drain line's DC drop (32 mV to D1 at 30 mA).
The choke is 1.5 uH (omega*L = 94 ohm at 10 MHz, 3.8 times the 25 ohm that the drain line
sees), with 1 ohm of winding resistance (36 mV and 1.3 mW at 36 mA), 2 kohm of parallel
loss (80 times the 25 ohm node, under 0.1 dB) and 50 fF of winding capacitance
(self-resonance 580 MHz, 1 kohm at 3 GHz). Coupling capacitors and termination decaps are
10 nF with 0.1 ohm and 0.1 nH (1.6 ohm at 10 MHz, 1.9 ohm at 3 GHz). At PD rise,
Lch*dI/dt at most 0.06 V asks the cells' 36 mA to fall over at least 0.9 us if the fall is
linear.

## da_cell and da_term (first cut)

1. **Gain too low with the planned Rs of 20 ohm.** gm_eff came out 20.8 mS at tt and 15.4 mS
   at ss_hot (about 3.8 dB of S21 there, under the 5 dB floor). Cause: M1's body effect
   (gmbs about 8 mS) and its gds (7 mS at Vds 0.3 V) degenerate as much as Rs does, which the
   plan's gm*Rs of 1 left out. Fix: Rs = 14.4 ohm (seven res_high_po segments), gm*Rs = 0.76;
   gm_eff 25.7 mS at tt, 21.3 mS at ss_hot, 30.7 mS at ff_cold (operating-point deck of one
   cell at each corner, plain ngspice).
2. **M1 near triode at ss_hot** with vcas 1.40 V and Rs 20 ohm: 35 mV of Vds - Vdsat. Fix:
   vcas 1.45 V with the lower Rs, at least 146 mV of margin at every corner.
3. **No margin on x with a 3 x 3 um Cs**: x = 0.697 at ss_cold against the 0.7 budget. Fix:
   2.8 x 2.8 um (17.4 fF at tt), x = 0.678 at ss_cold, with room for extracted wiring.
4. **model/y11.py's command line**: a `--freq` list swallowed the mode name. Fix: the option
   belongs to each mode.

## Lines, passives and benches (first cut)

5. **100 MHz was not on the S-parameter grid.** `ac dec 50 10meg 5g` spreads its points so
   the last lands on 5 GHz, and 100 MHz fell between two; the bench's own check caught it.
   Fix: the two bands meet at 10^9.7 Hz (5.012 GHz), so the low band steps by exactly
   10^(1/50) from 10 MHz and 100 MHz is a grid point.
6. **The noise source resistor at the wrong temperature** (second review, case 2). In
   ngspice-45 an instance `temp=16.85` on the source resistor gave the noise of 317 K (a 27 C
   offset), and `dtemp={16.85-temper}` gave no noise at all. Fix: the deck reads the
   circuit temperature back (`@R1[temp]`), then `alter R1 dtemp = 16.85 - T`; it checks that on
   a replica resistor against 4k*290*50 (within 1 %) and checks a da_term against 4kTR at the
   corner temperature (within 5 %) before it prints any figure.
7. **A noise figure printed after failed checks.** Vectors do not carry between ngspice plots,
   and an `if` on a missing vector is simply false. Fix: results are copied into the const
   plot, and each deck prints figures only when a pass flag is 1.
8. **Extra figures from `.meas` in a control block.** `meas` prints its own `name = value`
   lines, which sign-off reads as figures. Fix: the power, wake and pdown decks use
   `linearize` and means or maxima over fixed index ranges instead.
9. **A false 37 dB floor in the ring-down figure.** A brick-wall FFT band-pass has 1/t tails.
   Fix: a causal fourth-order Butterworth band-pass; on a synthetic 10 GHz tone decaying
   with 2 ns it reads 34.4 dB against 34.7 dB expected.
10. **The PRBS stimulus file was not read.** XSPICE's filesource takes no unit suffixes in
    its data file. Fix: the generator writes plain numbers.
11. **The drain feed's step response (design review R4).** A 36 mA step (10 ns ramp) into the
    drain network at 1.71 V, with Cac_out and the VDT decap at 10 nF, left 0.15 V of sag at
    120 ns with Lch = 1.5 uH, 0.28 V with 2.2 uH and 0.39 V with 3 uH: the sag decays with
    Lch/25 ohm, so a larger choke only slows it. Fix: Lch = 1.5 uH (its low-end bound) and
    100 nF on both, whose RC pole sits under a zero: peak sag 0.79 V, 0.12 V left at 120 ns
    (plain-ngspice step deck of the drain network). With the four cells at ss_cold the drain
    fell to 0.97 V, M2 kept 0.50 V across it.
12. **The plan's 300 ns current fall at PD rise** (second review, case 3). With 1.5 uH at
    1.89 V the drain peaked at 2.056 V for a 300 ns linear fall, 1.973 V for 600 ns, 1.945 V
    for 900 ns (plain-ngspice deck of the drain network with a ramped current). Fix: the
    bias mirror's vcas pull-down is sized for a fall of at least 0.9 us.

## Bias blocks and the sequencer (first cut)

13. **iref was 0.** The mirror's diode node was named vn0 and never met the iref port. Fix:
    the node is iref.
14. **The replica drew a fifth of the cell's current per um** in plain ngspice: without
    `set ngbehavior=hsa` ngspice treats nf wrongly. signoff writes that setting itself; the
    scratch runner used while designing now does too.
15. **pfet 0.42/20 is fatal at ss** (a negative Pclm in that bin), and **nfet L = 30 um has no
    model bin.** Fix: 0.42/10 pfets and 0.6/20 nfets, in series where more length is needed.
16. **The d_cosim file path was lower-cased** (ngspice keeps case only in `file=`). Fix: each
    deck copies build/rtl/wake_seq.vvp into its run folder and names it relatively.
17. **fc was X (0.9 V) at the operating point**: Icarus missed the reset edge at t = 0. Fix: a
    power-on reset in the bench wrapper benches/lib/wake_seq.spice spans a few clock edges.
18. **vcas was 1.72 V** with plain nfet diodes (worse at L = 0.15). Fix: two lvt diodes 36/0.5.
19. **The vcas pull-down's first sizing, 1/20 of MN0, gave 41.2 mA/us at ff_hot**, over the
    40 mA/us that keeps Lch*dI/dt under 0.06 V with 1.5 uH (bias bench, plain ngspice).
    Fix then: 1/60 (20 mA/us at tt, 32.5 at ff_hot).
20. **The 1/60 pull-down never turned the amplifier off in the wake bench's 2 us hold**: the
    tone was still 23.5 % of its on amplitude at the end of the hold (wake at tt; the
    measurement refused to print settle_ns). Cause: the current limit spends about 1 us
    taking vcas through the flat top of the cells' I(vcas), where M1 keeps its saturation
    margin, before the current starts to fall. Fix: 1/30 (scratch deck of vcas and the choke
    current at PD rise, `signoff sim` at each corner): 3.6 % of the tone left at tt; the drain
    peaks 1.826 V at tt, 1.933 V at ff_hot, 1.947 V at ff_cold. Tried and dropped: 1/20
    (ff_hot 1.954 V, ff_cold 1.966 V), and a resistor pull-down (exponential fall; ss_hot
    slower still and ff_cold 1.963 V). Still open: at ss_cold and ss_hot the 1/30 limit leaves
    24.5 % and 19.2 % of the tone at the end of the hold (wake at those corners), while
    ff_cold's kick allows no faster fixed limit: the constant-gm reference moves the cells'
    total current from 24 mA (ss_cold) to 56 mA (ff_hot), and a current limit taken from iref
    moves with it. The fall needs a slope held across corners (a controlled ramp of the
    cells' current). Fixed since (note 27).
21. **The pdown bench could not average the power-down current at tt**: the two halves of
    its 16..21 us window differed by more than 10 %, and it refused to print idd_ua. Cause:
    the 100 nF coupling and termination caps recharge through 50 ohm after the drain line
    returns to VDD at power-down (tau 5 us), a current far above the leakage still falling
    15 us later. Fix: 10 nF (tau 0.5 us), at under 0.02 dB of loss at 10 MHz: pdown at tt
    then read 0.354 uA, and wake at tt still settled in 30 ns, sparam at tt kept S21 at
    7.93 dB with S11 at -28.3 dB (was -32.8 dB).
22. **A sign-off run voided by the Icarus shim** (wake at ff_hot): `Error: time reversal
    (3.072579e-06->3.072572986e-06) in Icarus Shim VPI!`. ngspice stepped back 6 ps past the
    Verilog time after fc fell; the shim reports any step back longer than one Verilog tick
    (1 ps), and sign-off rightly takes any ngspice error as a failed run. Fix: the sequencer's
    timescale precision is 100 ps (its events are clock edges 10 ns apart); wake at ff_hot
    then ran clean (54 ns, `signoff sim ... wake --corner ff_hot`).
23. **The bias bench gave no value at ff_cold**: its vcas settling `meas ... when verr=0.02
    fall=last` found no crossing, and a failed measure voids the run. Fix: the last sample
    after fc falls with vcas outside 2 % is taken by vector arithmetic, and no measure that may
    legitimately find nothing is run.

## Line capacitance per corner (design reviews R9 and R12)

One cell at its operating point from the real bias, Im(Y)/w at 1 GHz. First cut, schematic,
with da_core's 1.45 x 1.45 um pad on each gate tap (`signoff sim signoff/listral.toml linecap
--corner C`, 2026-12-20, commit e20fa09):

| corner | gate section (fF) | drain section (fF) | mismatch |
|---|---|---|---|
| tt | 166.2 | 164.7 | 0.88 % |
| ss_cold | 163.7 | 171.2 | 4.41 % |
| ss_hot | 166.5 | 173.1 | 3.79 % |
| ff_cold | 167.1 | 154.8 | 7.94 % |
| ff_hot | 171.1 | 157.7 | 8.51 % |

With the pads inside da_cell (a 4.35 um MIM on g, a 9/0.5 nfet gate on d) and the cell
extracted (`signoff sim signoff/listral.toml linecap --corner C`, the merged extraction of
layout/da_cell.tcl, 2026-12-20):

| corner | gate section (fF) | drain section (fF) | mismatch |
|---|---|---|---|
| tt | 223.5 | 227.3 | 1.70 % |
| ss_cold | 226.4 | 233.5 | 3.05 % |
| ss_hot | 229.2 | 235.3 | 2.62 % |
| ff_cold | 219.7 | 217.7 | 0.93 % |
| ff_hot | 223.5 | 220.9 | 1.19 % |

24. **The line sections part by 8 % at the fast corners** (row line_match, 5 %). The drain
    section follows M2's drain junction, which the kit's cap corner moves by about +-5 %,
    while the gate section (Cgs under degeneration, the pad) moves less and the other way.
    No fixed pad serves every corner: without the pad, ff_cold would read about 4.6 % and
    ss_cold about 7.4 %. The delay error it makes is small, about 2 degrees at 4 GHz at the far cell.
    Fixed since (note 28).
25. **The power-down hold bias misses vg by 5 % at ff_cold and ss_hot** (bias bench, CI run of
    2026-12-20; 0.37 % at tt). Cause: the hold bias is three long pfets into three long nfet
    diodes, a stack whose voltage follows thresholds and temperature differently from the
    replica that sets vg. wake_pdstart, the bench that starts with PD high, still settled
    within 56 ns at every corner. Fixed since (note 29).
26. **The pdown bench printed the cells' share with the wrong sign** (icells_ua, a figure no
    row judges): Vch's branch current is positive when drawn from vdd into the choke. Fix:
    the sign; at ff_hot the cells draw 0.061 uA of the 0.595 uA in power-down.

## Corners on the schematic

Figures are from `signoff sim signoff/listral.toml BENCH --corner C --samples 0` on the
schematic of the bias blocks, 2026-12-20, unless another run is named.

27. **A vcas pull-down taken from iref cannot hold the current's slope** (note 20). The
    cells' peak dI/dvcas is 60 mA/V at ss and 87 to 90 mA/V at ff, and vcas carries 16.3 pF
    at tt, 18.1 pF at ss_cold and 14.5 pF at ff_cold (scratch DC sweep). Fix: the sink
    copies, at 0.4, a current that vcas sets through a res_high_po of 0.69/150 (about 9 uA
    at tt), sampled on CH at the PD edge. The steepest fall over 20 ns is 16.1 mA/us at tt,
    10.4 at ss_cold and ss_hot, 26.6 at ff_cold and 26.0 at ff_hot (bias), and the drain
    peaks at 1.918 V at ff_cold (pdown). The cells fall under 1 % of their current 2.9 us
    (ff_cold) to 5.4 us (ss_hot) after PD rises.
28. **Equal MIM pads on both lines cannot meet line_match** (review R12). A MIM follows the
    cap corner itself, so equal pads widen the section but keep the 23 fF swing of the
    gate-minus-drain difference. Recorded attempts with MIM pads on both lines: 45 fF pads
    gave 5.6 %; 6 um pads 4.87 % with flat_3g at ss_hot going from 0.60 to 1.01 dB and flat_4g
    to 1.70 dB; 7 um pads 4.32 % with flat_3g 1.17 dB. Fix: a MIM on g, which follows the cap
    corner as M2's drain junction does, and a gate-oxide pad on d (an nfet 9/0.5 whose gate
    is the drain line), which follows the oxide as Cgs does. The sections then agree within
    2.83 % on the schematic and 3.05 % on the extraction (table above). The pad's channel
    resistance is about 13 ohm, a hand estimate.
29. **The hold bias** (note 25). A tiny-current copy of the replica needs the cell's current
    density, 27 uA even at the least width, and a tiny constant-gm reference needs about
    1 Mohm and a start-up of its own. A sampled hold was ruled out because a guarded switch
    still leaks 1.5 pA at ff_hot (0.75 V/s on 2 pF). Recorded attempts: the first cut's
    stack (5.01 % at ss_hot, 4.95 % at ff_cold); a search over pfet-sourced diode stacks
    (3.7 % at best, because the long pfet's current spreads about 2x between ss and ff
    where the stack needs 1.6x). Fix: a 1 Mohm res_high_po (0.35 x 1077 um) degenerates a
    0.42/10 pfet into an lvt diode of 0.42/70 in seven units, 0.33 uA at tt and 0.43 uA at
    ff_hot, within 1.3 % of vg at the five corners. It has no loop, so no stability bench.
    It follows the supply at 0.5 V/V where vg follows at 0.13 V/V, so it meets the five
    corners only because they raise the supply with the process (crossings below).
30. **The cells' current spread** (bias_mm, 30 samples at tt). vg's sigma is about 13.5 mV,
    and 11.8 mV of it is iref's own 4.3 % sigma from bias_ref. Four RSR units took the
    3-sigma bound of the cells' current from 42.11 to 41.77 mA at no cost. A replica four
    times wider gave 41.70 mA for 1.18 mA more supply current and was not kept.
31. **bias_mm could not start a wake without a long power-down**: from `.ic v(vcas)=0` vg
    went to 1.79 V, because M2R was off. Fix: a 20 ns PD pulse with a bench switch that
    empties vcas, then 80 ns of fc.
32. **The weak vcas pull-down MWK carried 2.8 uA at tt and 5.0 uA at ff_cold**, more than
    the sink itself. Fix: a keeper whose gate waits for vcas to fall under 0.3 to 0.5 V.
33. **The power-up switch passed 0.12 mA at ss_cold.** A plain 40/0.15 pfet with its source
    near 1.08 V keeps little overdrive under body effect, so VGT charged at 6 mV/us. Fix:
    during init a replica eight times wider drives vgi through an lvt pfet of 160/0.35.
34. **A power-up with PD high lifted vcas to 1.88 V at ff_hot.** MN1 sinks iref against MPU
    (W = 1 um), so vbp sagged to 1.12 V and MP2 turned on. Fix: MPUI 10/0.15, on only while
    PD and init are both high.
35. **A 300 ns PD pulse kicked the drain to 1.96 V at tt.** At PD fall both diode stacks
    closed onto a mirror still restarting, and vcas fell from 1.38 to 1.09 V in 10 ns. Fix:
    a mirror-ready detector, and the stacks close only once vbp carries current. Making MP3's
    gate switch wait too made vbp oscillate at ff_cold (0.67 to 0.85 V, about 8 ns), and
    making MSW wait at the PD edge stepped vcas down, so only the stacks' closing waits.
36. **The slope figure read edge glitches.** A 14 uA dip of 0.4 ns at the PD edge read as
    50.6 mA/us at tt from the raw derivative, a step that the choke does not pass. Fix: the
    bias bench takes the steepest fall over 20 ns on a 1 ns grid; the kick itself is judged
    directly by pdown and wake.
37. **vgi floated in power-down**, so the leakage of MP1 and the init pfet would reach VGT
    through the wide lvt switch (found by analysis). Fix: vgi is held low in power-down
    outside init; bias_pd_current at ff_hot rose from 0.534 to 0.600 uA.
38. **wake_150ns at ff_hot rose from 54 to 84 ns.** When the fast-charge stack lets go, vcas
    dips 46 mV and recovers with the single stack's time constant of about 14 ns while the
    tone is near its 95 % line. Releasing MP3 with the stack gained 2 ns. The row is met;
    the cause is left open.
39. **t_pd_min = 5 us.** At ss_hot, the slowest corner, the tone was under 10 % of its on
    amplitude 3.35 us after PD rose and 1.3 % at 4.5 us (a scratch copy of the wake deck
    with the tone on throughout).
40. **t_startup.** The init window is 4096 clocks of the 100 MHz bench clock after reset
    (41 us, ending near 52 us in powerup). VGT, iref and vcas are within 2 % of their final values 11.5 to 21.3 us
    after the supply reaches 1.71 V (powerup), and powerup_pdhigh lets PD fall at 45 us.

## The drawn core

41. **Rs under the least resistor body.** Magic's rules need a body of at least 0.35 um and
    the generator draws l - 0.16. Fix: l = 0.51 um in the schematic and the layout (Rs 14.52
    ohm at tt).
42. **The transistor generator lengthens fingers under L = 0.185 um**, which gave 0.33 um
    diffusion strips and 14 % more junction on s. Fix: `min_effl 0`, clean in both DRC decks,
    with the schematic's 0.29 um strips.
43. **The generator alternates gate contacts under L = 0.26 um.** Fix: `min_allc 0` and
    `viagate 0`, with the gate pads joined into poly and local-interconnect bars at both ends.
44. **MIM plate spacing.** A top plate must stay 1.34 um from unrelated metal3, so every
    bottom plate reaches the vss columns on metal4 of its own.
45. **x on the extracted cell misses its budget at ss_cold** (review R13, row x_source of
    signoff/da_cell.toml, limit 0.7). The drawn node s carries 30 to 33 fF more than the
    schematic: 12.9 fF of coupling between M1's source and drain strips (about 0.23 fF a
    pair of 3 um fingers), 14.4 fF to vss (the Rs heads, about 1.3 fF each, and their mutual
    coupling) and 4.8 fF to g. The resistor model already holds about 0.8 fF of head plate
    for each end, which Magic extracts again, so the figure is high by about 5.5 fF.
    Recorded attempts (`signoff run signoff/da_cell.toml`): as first drawn, 0.875 at
    ss_cold (0.687 tt); without the Rs guard ring and with Rs moved up 0.57 um, 0.870 (0.683
    tt, 0.555 ff_hot), the committed layout; with that and Cs at the kit's least 2.0 x 2.0 um
    (scratch), 0.803. Without Cs x would still be about 0.73, so the layout alone cannot meet
    it: a lower gm*Rs can. Listed in signoff/pending.
46. **Magic's flat extraction writes every finger as a transistor**, 150 a cell and 600 in
    the core, and the wake bench at tt ran past signoff's 30-minute limit on it. Fix:
    layout/merge_fingers.py merges parallel fingers into one device with nf and keeps every
    extracted capacitor (271.6 fF on da_cell); signoff matches it against the schematic.
    Flat fingers and the merged device differ at RF: Re(Y11) of one cell at 1 GHz is 4.32 uS
    flat against 5.50 uS merged, at the same operating point. The merged device is modelled
    as the schematic is.
47. **The line coils followed the schematic section.** The extraction adds about 22 fF to
    each section (224 fF at tt), so lsec = 505 pH left the lines near 47 ohm: flat_3g at
    ss_hot read 1.18 dB and S11 at tt -25.7 dB. Fix: lsec = 560 pH; flat_3g at ss_hot
    1.06 dB, S11 at tt -27.4 dB (sparam, extracted). The cut-off is 27.7 GHz at ss_hot.

## Effect of Cs

With the MIM Cs removed from both the schematic and the merged extraction (a scratch
configuration, sparam extracted, with the earlier 560 pH sections), flat_3g moves by at most 0.003 dB: 0.395 against 0.397 dB
at tt, 0.855 against 0.857 at ss_cold, 1.064 against 1.066 at ss_hot, 0.175 against 0.174
at ff_hot. S21 at 100 MHz does not move. In this band the gate line's loss is set by the
coils' Q and the cells' input loss is small either way.

## Crossings

Each block's shortest bench was run once outside CI at four crossings of the ranges, on a
copy of signoff/listral.toml whose corners are those below (`signoff sim` with the
extracted core and the schematic bias, 2026-12-20, after the merge of the corner work).
The core is judged by sparam and linecap, the bias blocks by bias_mm and bias.

| crossing | s21_100m | flat_3g | s11 | mu | line match | cells' current | vgt_hold | slope |
|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap low | 7.39 dB | 0.38 dB | -21.3 dB | 3.75 | **7.42 %** | 36.3 mA | **3.10 %** | 23.1 mA/us |
| ff, 1.71 V, 85 C, res and cap low | 7.18 dB | 0.16 dB | -25.8 dB | 3.75 | 0.28 % | 51.6 mA | **5.08 %** | 23.1 mA/us |
| tt, 1.8 V, 27 C, res high, cap low | 8.20 dB | 0.74 dB | -20.5 dB | 3.81 | 4.86 % | 31.0 mA | **2.76 %** | 13.0 mA/us |
| tt, 1.8 V, 27 C, res low, cap high | 7.27 dB | 0.17 dB | -24.2 dB | 3.55 | 1.98 % | 47.6 mA | 1.57 % | 19.8 mA/us |

Every locked row that these benches read holds at the crossings. Two project rows do not,
and both are listed in signoff/pending rather than mended here:

48. **The line pads part at ss with cap low** (7.42 %). The gate pad is a MIM and follows
    the cap corner, the drain pad is gate oxide and follows the process, so a crossing that
    moves them apart breaks the match that the five corners keep.
49. **The hold bias follows the supply** (note 29), so every crossing at 1.71 V with fast
    or cold devices, or with the resistor away from the process, leaves it 2.8 to 5.1 %
    from vg. After a power-up the init window charges VGT from the replica, so only a long
    gap at such a crossing leaves VGT that far off. No wake bench was run at the crossings.

## Flatness to 4 GHz

50. **flat_4g (stretch) missed at ss_hot**: 1.80 dB with lsec = 560 pH (first attempt, note
    47, from 2.03 dB at 505 pH). Cause: the droop is not the cells'. The model at ss_hot
    (`signoff sim ... model --corner ss_hot`, then the model re-run with parts replaced)
    drooped 1.74 dB at 4 GHz as built, 1.66 dB with Y21 held at its 100 MHz value, 1.49 dB
    with an ideal cell (a capacitor on each line and a flat gm) and still 1.46 dB with
    lossless coils. The terminations are 58.5 ohm at ss_hot against lines near 49 ohm, so
    their reflections add to the gain at low frequency and rotate away above 1 GHz. At
    ff_cold the terminations are 41.7 ohm and the tilt has the other sign. Fix: lines above
    50 ohm, centred in the terminations' spread. Attempts (sparam, extracted, five corners),
    worst flat_4g and its corner: 600 pH 1.64 dB (ss_hot); 640 pH 1.47 dB (ss_hot, ff_cold
    1.17); 660 pH 1.39 dB (ss_hot, ff_cold 1.28); 680 pH 1.38 dB (ff_cold, ss_hot 1.30).
    lsec = 670 pH gives 1.34 dB at ss_hot and 1.33 dB at ff_cold, with flat_3g at most
    0.83 dB, S11 at most -17.6 dB, S22 at most -11.9 dB and mu at least 2.64 (3.72 at
    560 pH). The ring-down (ff_cold 154 dB, ss_cold 156 dB), the PRBS at ss_hot (no error)
    and the model at tt (0.08 dB from the transistors) were run again at 670 pH. The
    crossings above were run at 560 pH.

## The model

The model (model/da_model.py) joins four sections, each one cell's 2x2 Y matrix at its
operating point with half a line coil on each side of its gate and drain nodes, into one
scikit-rf Circuit with the terminations (their own 2x2 Y), the VGT and VDT decaps, both
coupling capacitors and the choke. The bench (model/model_bench.py) simulates every part
at the corner: the amplifier deck gives the bias blocks' vg, vcas and drain voltages with
their real loads, S21 at 2 GHz and the transistors' own curves, and the blocks deck gives
one extracted cell at that point (with and without Cs), da_term and the bench parts. The
cell's noise is the correlation matrix of its short-circuit noise currents, from four
.noise runs (i_g, i_d, i_g + i_d and i_g + j*w*L*i_d). Leaving the correlation out moves
NF at 1 GHz by 0.004 dB at tt.

The model bench of the CI run of commit 2a1c17d, model against transistors:

| model / transistors | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 2 GHz (dB) | 7.90 / 7.82 | 7.91 / 7.85 | 7.20 / 7.12 | 8.41 / 8.33 | 7.68 / 7.56 |
| difference (dB), row model_s21_2g | 0.08 | 0.06 | 0.08 | 0.09 | 0.12 |
| S21 at 100 MHz (dB) | 7.93 / 7.87 | 8.20 / 8.16 | 7.60 / 7.54 | 7.95 / 7.88 | 7.38 / 7.27 |
| flatness to 3 GHz (dB) | 0.26 / 0.21 | 0.55 / 0.59 | 0.78 / 0.82 | 0.86 / 0.83 | 0.57 / 0.54 |
| group delay at 1 GHz (ps) | 60.1 / 60.5 | 66.7 / 67.1 | 70.3 / 70.6 | 48.5 / 48.9 | 52.7 / 53.0 |
| group-delay ripple, 100 MHz to 3 GHz (ps) | 43.4 / 42.1 | 50.1 / 49.7 | 53.0 / 52.1 | 36.9 / 34.6 | 38.3 / 35.1 |
| NF at 1 GHz (dB) | 5.38 / 5.39 | 4.54 / 4.54 | 5.90 / 5.90 | 4.80 / 4.80 | 6.15 / 6.15 |
| eye opening, 2.5 Gb/s PRBS7 (%), model | 93.4 | 95.0 | 95.1 | 93.4 | 90.0 |

51. **The model reads 0.06 to 0.12 dB above the transistors at 2 GHz.** The cell's
    Y-parameters take vcas as an ideal AC ground, and in listral the four cells share it.
    With da_core driven from ideal vg and vcas sources (scratch decks), the transistors
    read 7.750 dB at tt and 7.482 dB at ff_hot against the model's 7.748 and 7.484 dB.
52. **A one-point .noise sweep makes no integrated-noise plot**, so plots named by number
    shifted ("no such plot named noise1"). Fix: every noise run sweeps the band, then
    `setplot previous`, and the table's header and row count are checked. The noise deck's
    new NF sweep met the same trap.
53. **Bench parts driven by current sources** left the capacitor nodes floating at DC
    (singular matrix). Fix: each part sits across a 1 V AC source, and Z = -1/i.
54. **The first eye stimulus** left samples unset exactly at a ramp's edge and read -468 %
    on a single pole. Fix: each sample's level comes from its bit and its place in the bit.
55. **The first eye normalisation**, by |S21(100 MHz)|, read 102.8 % at ff_cold, where S21
    rises above 100 MHz. Fix: the inner height over the height without ISI, both at the
    same sampling instant.
56. **The cell fault had to reach the extraction.** listral simulates the merged
    extraction of da_cell, so a slip in the schematic alone never reaches the model. The
    fault da_cell_m1_fingers draws and netlists M1 with 10 fingers instead of 50 in both,
    so LVS still matches, and the fault remakes the merged netlist. On a patched copy at
    tt the model's gain fell to -0.47 dB (row model_gain fails) while model_s21_2g stayed
    at 0.03 dB, as review R14 expects.

Effect of Cs, from the model at tt (`make model-plots` on the CI commit 2a1c17d,
doc/plots/cs_effect.png): in band, Cs lowers each cell's share of the gate-line loss by
about 5 % (1.43 to 1.35 mNp a section at 3 GHz), which moves S21 by under 0.002 dB because
the coils' 7.7 mNp a section dominate. Above the band the cells' share grows with the
square of frequency, passes the coils' near 7 GHz and reaches 82 against 12 mNp a section
at 20 GHz, where Cs raises S21 by 0.08 dB.

## Re(Y11) of one cell, term by term

`python3 model/y11.py cell` now also builds the cell's small-signal network from the
operating point of M1 and M2 and adds its terms one at a time to the formula of the
specification. The kit's card has rgatemod = 0 (no gate resistance) and rbodymod = 1 with
no body resistances given, so each takes BSIM4's default of 50 ohm. The nfet_01v8
subcircuit adds no parasitics, but nrd = nrs = 0.14/W with rsh = 473.2 ohm/sq gives
0.44 ohm of diffusion resistance on M1 and 0.22 ohm on M2. At tt M1 has Cgs 128.0 fF, Cgd
37.6 fF, Cgb 29.0 fF, gm 52.3 mS, gmbs 8.35 mS and gds 5.34 mS, and node x is 9.91 ohm
with 336 fF. Re(Y11) in uS, schematic cell with Cs, each term added to those above it:

| term | tt 1 GHz | tt 3 GHz | ss_cold 1 GHz | ss_cold 3 GHz | ff_hot 1 GHz | ff_hot 3 GHz |
|---|---|---|---|---|---|---|
| formula | 1.543 | 13.87 | 1.070 | 9.62 | 1.727 | 15.54 |
| + Cgd into the cascode node | 3.947 | 35.41 | 3.124 | 28.02 | 4.441 | 39.86 |
| + gmbs of M1 | 4.032 | 36.18 | 3.334 | 29.91 | 4.453 | 39.96 |
| + gds of M1 | 4.370 | 39.21 | 3.775 | 33.87 | 4.704 | 42.21 |
| + Cgb and the body resistors | 5.548 | 49.84 | 4.965 | 44.62 | 5.906 | 53.05 |
| + M1's transcapacitances | 4.885 | 43.89 | 4.242 | 38.12 | 5.354 | 48.10 |
| + M2 in full | 4.813 | 43.21 | 4.156 | 37.32 | 5.299 | 47.57 |
| + diffusion resistance | 4.910 | 44.08 | 4.246 | 38.13 | 5.404 | 48.52 |
| .ac of the cell | 4.910 | 44.08 | 4.246 | 38.13 | 5.404 | 48.52 |

The Cgd term closes 65 to 74 % of the gap: Miller current through Cgd into node x, whose
voltage lags behind its 336 fF, adds about w^2*Cgd*Rx*(Cgd + gm_eff*Rx*Cx) with
Rx = 1/(gm2 + gmbs2 + gds2). The body term (Cgb into the default 50 ohm body resistors)
adds a third, so its real size for a 150 um device is not known from this model. The
extended formula meets the .ac within 0.0005 % at 1 and 3 GHz at the three corners, with
and without Cs (5.203 and 46.71 uS without Cs at tt). tests/test_y11_cell.py holds it to
the cell, and tests/test_y11.py to a cascode of known values (tests/cases/y11_cascode.spice).

57. **The first extended formula read 13.5 % high** (5.57 against 4.91 uS at 1 GHz, tt).
    It used two-terminal Cgs, Cgd and Cgb, but BSIM4's charge model is not reciprocal in
    saturation: Cdg is -38.6 fF where Cgd is -0.6 fF. Fix: the whole charge matrix from
    the operating point.

## Sequencer, testbench and flow

tb/wake_seq_tb.sv drives 600 PD pulses from a fixed seed (143 shorter than a clock
period, 242 low phases of 0 to 7 edges, 118 of exactly 8 and 240 longer) and compares
every fc window's release count, and fc and init after every edge and input change, with
an event-level reference. Every X or Z sample counts as a failure. The init window is
checked over 4096 edges with PD low and high, with resets inside the init and fc windows
and PD falling during reset. flow/run.sh takes rtl/wake_seq.sv through the stock ORFS
flow (sky130hd, CORNERS = slow fast, ss 1.60 V 100 C and ff 1.95 V -40 C Liberty, both
outside the supply range on the pessimistic side, HOLD_SLACK_MARGIN 0.1 ns, a 5 % derate
in the SDC, 100 MHz), then times the routed netlist with OpenSTA one corner at a time and
runs the routed netlist in the same testbench. The routed block has 68 logic cells (19
flip-flops) in a 70 x 70 um die.

58. **Yosys's slang front end refuses `posedge pd` beside the reset** ("multiple
    asynchronous loads unsupported"). Fix: the flow reads the RTL with Yosys's own
    SystemVerilog reader, which maps `done` to a flip-flop with set and reset; the routed
    netlist passes the RTL's testbench (row seq_gate_level).
59. **The first floorplan took 21 detailed-routing passes.** With CORE_UTILIZATION = 30 a
    met4 strap fell beside init's pin. Fix: an explicit 70 um die and 60 um core, clean on
    the second pass.
60. **PD is asynchronous to clk.** The SDC times pd and rst_n as if launched by clk with
    2 ns of input delay, which bounds their paths. A PD fall close to a clock edge can only
    move count[0], so the fc window lasts 70 to 80 ns.
61. **Icarus 13 reads `$isunknown({net, var})` as unknown** when both are known, so the
    testbench tests each output alone. **OpenSTA 3.1 crashes in max_fanout_violation_count**
    when the Liberty sets no fanout limit, so the flow counts slew and capacitance
    violations only (none at either corner).
62. **No fc window after a reset released with PD high, if PD falls within the next clock
    period.** done is still set from reset, because no clock edge with PD high has passed.
    It can only happen in the first clock of the init window, before t_startup, so it is
    left in the RTL, and the testbench keeps PD falls at least one edge from a reset
    release.

## Noise below 100 MHz

63. **NF exceeds 9 dB below about 100 MHz** at every corner (19.6 dB at 10 MHz at tt,
    25.2 dB at ff_hot; it crosses 9 dB between 32 MHz at ss_cold and 100 MHz at ff_hot,
    `make nf-plot` on the CI commit 2a1c17d). A .noise summary at 10 MHz, tt, puts the largest contributions in
    bias_ref and bias_mirror. No row covers it (nf_1g is at 1 GHz), and the path into the
    cells was not traced. The datasheet shows the curve.

## The re-centred cell

The cell was moved from 9 mA at gm/Id 5.8 S/A to moderate inversion. Figures are from
`python3 model/y11.py cell --extracted build/layout/da_cell.merged.spice --bias
cells/bias_ref.spice cells/bias_mirror.spice --corner tt` on the merged design, with vg and
vcas taken from the bias blocks at tt.

| quantity | value |
|---|---|
| M1 | 198/0.15 um, 66 fingers of 3 um |
| M2 | 300/0.15 um, 100 fingers |
| Rs | ten res_high_po 5.73/0.51 in parallel, 10.16 ohm |
| Cs | cap_mim_m3_1 6.3 x 6.3 um, 83.2 fF |
| cell current, vg, vcas | 3.77 mA, 0.889 V, 1.199 V |
| gm, gm/Id, gm*Rs | 41.3 mS, 10.96 S/A, 0.420 |
| Cgs (intrinsic 108.7 fF, overlap 48.8 fF), Cgd, Cgb | 157.4 fF, 49.3 fF, 40.5 fF |
| fT = gm/(2*pi*(Cgs + Cgd + Cgb)) | 26.6 GHz |
| M1's margin over Vdsat | 0.236 V |
| Csrc on the schematic, on the extraction | 175.2 fF, 222.3 fF |
| Cs's share of Csrc on the extraction | 37 % |
| x on the schematic, on the extraction | 0.467, 0.593 |

The hand estimate's 0.75 fF/um of Cgg gave 148 fF and fT 41 GHz. The kit's Cgs, Cgd and
Cgb at this point add up to 247 fF, of which 98 fF is gate overlap, so fT is 26.6 GHz. At
3 GHz the cell's own Re(Y11) is 108.0 uS with Cs and 118.3 uS without it, against the
formula's 23.6 and 33.5 uS. Cgd into the cascode node closes 89 % of that gap.

x is now judged at each corner's own bias: the cell bench runs bias_ref and bias_mirror
with four cells as their load at the corner and takes vg and vcas from them (review R16).
Since x grows with the cells' current, the flattened reference keeps ss_cold's current
near 0.78 of tt's.

64. **A MIM drain pad moves the wrong way over the corners.** Without pads the new gate
    section stays within 228 to 234 fF, while the drain section (M2's junction) moves from
    144 fF (ff) to 164 fF (ss). An 8 um MIM on d adds a cap-corner swing in the same
    direction, and the match read -27.9 % at ss_cold and -11.4 % at ff_cold (scratch .ac
    of the schematic cell at a fixed bias). Fix: a gate-oxide pad on d, as before.
65. **Other drain pads.** A cap_var_lvt 10/1 referred to vcas gave 306 fF at tt, 242 fF at
    ss_cold and 354 fF at ff, far more than the 10 fF swing that the section needs. An
    nfet_01v8_lvt 24/0.5 with its gate on d and its channel on vcas has only vdd minus
    vcas of gate drive, and the match read +6.0 % at ss_cold and +9.9 % at the crossing
    ss, 1.71 V, -40 C with res and cap low. Neither was kept.
66. **The drain pad's oxide carried the drain line against vss** (review R28; 2.0245 V on
    the drain line in the prbs bench at ff_cold with the earlier cell's swing). Fix: the
    pad is a pfet_01v8 of 30/0.5 in accumulation, gate on d, well, source and drain on
    vcas. Its oxide carries the drain line against vcas, as M2's gate oxide does: 0.87 V in
    the prbs bench at ff_cold and 1.13 V at the 1-dB compression point at ff_hot. Its
    capacitance follows tox within 5 % over the corners, so a 4.3 um MIM on g (37 fF)
    completes the tracking. In power-down vcas is 0 V and the pad's oxide sees what M2's
    gate-drain oxide sees, which wake_drain_max and pd_entry_kick bound.
67. **The accumulation pad needs vcas set for the new cell.** With the earlier stack
    (1.45 V) the pad had 0.26 V of gate drive at ss_hot, and line_match read 5.7 % at tt,
    15.8 % at ss_hot and 9.9 % at ff_hot. Near 1.1 V it read 1.7 to 4.7 %, and with the
    gate pad cut from 4.6 to 4.3 um, 0.19 to 2.98 % (linecap, extracted, test bias).
68. **The larger sections bring the terminations' ripple into the band.** The extracted
    section grew from 224 to 305 fF, so the four sections' delay grew from 49 to 70 ps
    and the first extremum of the ripple from the terminations' mismatch (42 ohm at
    ff_cold, 59 ohm at ss_hot) fell near 4 GHz. Attempts on flat_4g, worst of ss_hot and
    ff_cold (sparam, extracted, test bias): lsec 800 pH 2.33 and 1.07 dB; 880 pH 1.94 and
    1.48 dB; 960 pH 1.58 and 1.86 dB; 920 pH 1.76 and 1.67 dB. 920 pH was kept: flat_3g
    is at most 1.2 dB, the lines sit near 55 ohm and the cut-off 1/(pi*sqrt(lsec*Csec))
    is 18.8 GHz at ss_hot (311 fF, hand calculation). The stretch row flat_4g stays
    missed at ss_hot and ff_cold and is listed.
69. **The Rs row no longer fits between the vss columns.** Ten segments at a 6.21 um pitch
    span 61.6 um, so the columns moved out to 36 um from the centre, M1's guard ring
    reaches vss outside the upper heads, and Cs sits over the upper heads beside M1, fed
    by a via stack. The drawn node s adds 47.1 fF.
70. **The lower current costs linearity.** The output 1-dB compression at 1 GHz was
    +5.30 dBm at tt with vcas 1.45 V and +1.11 dBm near 1.10 V, because it falls with M1's
    margin over Vdsat. The compress row holds it at least 6 dB above the prbs bench's
    -8 dBm, and vcas was set at the upper end of the 0.15 to 0.2 V window.

## The bias blocks for the re-centred cell

The operating point below is from a scratch DC deck of bias_ref, bias_mirror and four
da_cell (the copy A of the bias bench without its transient), schematic, on the final
bias blocks.

| corner | iref (uA) | cells (mA) | share of tt | vcas (V) | vg (V) | M1 over Vdsat (V) |
|---|---|---|---|---|---|---|
| tt | 96.5 | 15.07 | 1 | 1.199 | 0.889 | 0.239 |
| ss_cold | 77.3 | 11.71 | 0.777 | 1.300 | 0.918 | 0.308 |
| ss_hot | 92.8 | 14.58 | 0.968 | 1.186 | 0.901 | 0.187 |
| ff_cold | 96.2 | 14.93 | 0.991 | 1.225 | 0.874 | 0.310 |
| ff_hot | 114.9 | 18.37 | 1.219 | 1.119 | 0.868 | 0.185 |
| ss, 1.71 V, -40 C, res and cap low | 107.5 | 16.07 | 1.067 | 1.333 | 0.946 | 0.305 |
| ff, 1.71 V, 85 C | 111.9 | 17.27 | 1.146 | 1.109 | 0.860 | 0.179 |
| tt, res high, cap low | 82.7 | 12.99 | 0.862 | 1.181 | 0.875 | 0.240 |
| tt, res low, cap high | 115.6 | 17.91 | 1.188 | 1.221 | 0.906 | 0.238 |

The reference's Rb is now n+ diffusion (res_generic_nd 1/13, about 120 ohm a square,
+0.14 %/K) in series with a res_high_po tail of 2.85/1.3. The diffusion's temperature
coefficient takes up most of the mobility's fall, and its smaller corner spread halves the
resistor's share, so the cells' current spreads 1.57x over the corners (2.3x before). A
sweep of the poly share shows a fixed trade between ss_cold and ff_hot: all diffusion gave
0.788 of tt at ss_cold with a 1.50x spread, a 1.41/0.51 tail 0.768 with 1.61x, the kept
2.85/1.3 tail 0.777 with 1.57x. No mix gives both 0.75 at ss_cold and 1.6x. x, which the
0.75 was to protect, is met at ss_cold.

The replica is 1:33 of the cell: M1R is two of the cell's 3 um fingers, M2R three, and RSR
six of the cell's own Rs segments (three in series, three in parallel, 339 ohm against
33 x 10.16 ohm), so heads and bodies track. The power-up replica was ten times M1R and M2R
on three segments in parallel (thirty times on nine since note 92). Every res_high_po is at a kit width.

vcas comes from two lvt diodes of 144/0.5 at 2.4 iref: 1.20 V at tt, with 0.185 V over
Vdsat at ff_hot and 0.187 V at ss_hot, the worst corners. The cells' current against vcas
peaks at 39.8 to 52.4 mA/V for the four cells, so 32 mA/us allows 0.61 V/us on vcas; the
sink's sampling resistor was halved to 0.69/75. t_pd_min stays 5 us (wake at ss_hot 56 ns).

The stacks sit on a node vcs that reaches vcas through about 20 kohm (res_high_po
0.35/20). With the cells' decaps and the 5 pF MIM this is a pole near 0.5 MHz. A
transmission gate (pfet 40/0.15, nfet 10/0.15) shorts it in power-down and during fc, so
the wake-up charges vcas at the fast-charge rate. NF from 30 MHz to 3 GHz is at most
7.98 dB at tt and 8.53 dB at ff_hot, and at 10 MHz 9.9 to 11.1 dB (noise, schematic).

The hold bias is a weak-inversion beta multiplier of its own (K = 8, 0.35/666 poly) that
feeds, through a 2:1 pfet mirror, a stack of sixty 0.84/0.15 nfets with one gate. The
short units keep the short channel's threshold as M1 does, and the multiplier's current
does not follow the supply. It runs only in power-down.

71. **The hold bias pulled vg through the vg switch.** The earlier hold stack stayed on
    with PD low, and its current across the vg switch put VGT 13.5 mV above vgi at ss_cold,
    12 % more cell current than the replica's copy. Fix: switches at the top and bottom of
    the hold bias, closed only in power-down.
72. **The fast-charge release dipped vcas 30 mV.** MP3's gate reached the supply about
    0.5 ns before the stack's switch opened, and for that time the 5x stack discharged
    vcas, which recovered with the single stack's time constant of about 14 ns (review
    R20). Fix: both stacks sit on vcs behind the filter, whose bypass opens one gate delay
    before the fast charge lets go. vcs still dips 120 mV, and vcas moves 0.19 mV (scratch
    copy of bias_mm at tt).
73. **A filter on MP2's gate left the dip.** A first cut filtered MP2's gate (200 kohm and
    a 1.7 pF pfet capacitor, bypassed in power-down and during fc). It gave NF 8.07 dB from
    30 MHz at tt, but the release still dipped vcas, so the filter moved behind the stacks.
74. **The hold bias misses 1 % of vg** at ss_cold (1.60 %) and ff_hot (1.80 %) (bias,
    schematic). vg is M1's Vgs in moderate inversion at the corner's own current, so it
    moves with the process, the res corner and the supply. Recorded attempts, each a
    scratch sweep evaluated at the five corners and the four crossings:
    - a poly source from vdd into a same-gate stack of long nfet or lvt units, with and
      without a series poly resistor (1,080 variants, then 144 around the earlier design):
      at best 3.9 to 4.0 %, because the source follows the supply and a long unit's
      threshold does not follow M1's short channel;
    - a weak-inversion beta multiplier into a same-gate stack of long units (378 variants):
      two 1/10 nfet units spread only 1.15 % but sat 19 % under vg, and denser stacks that
      reach vg spread 8 %; two diodes with separate gates (216 variants) did no better than
      11.7 %;
    - the same multiplier into stacks of 10 to 60 short units (96 variants): sixty
      0.84/0.15 units reached 1.9 % over the nine cases, the design kept.
    The tone moves about 2.9 % for 1 % of vg. On the schematic cell with an earlier hold
    (1.74 % high) wake_from_pd_start, now judged against an on-state copy, read 974 ns at
    ss_cold, the tone settling 4.9 % high (`signoff sim ... wake_pdstart --corner ss_cold
    --schematic`). With the final hold and the extracted cell the CI run reads 62 ns there,
    so only vgt_hold is listed in signoff/pending.
75. **A second transient loses the sequencer.** wake_pdstart first ran on from the on
    operating point and then, after an alter of PD, from the PD-high operating point, but
    ngspice's d_cosim did not reconnect to Icarus in the second run (`mismatched
    XSPICE/co-simulator input counts: 3/0`), with or without `reset`. Fix: an on-state copy
    of the amplifier in the same run, PD and fc tied low, gives the reference amplitude
    (wake_measure.py --ref).
76. **The first hold multiplier drew too much in power-down.** With 1.3 uA in the
    multiplier the bias blocks drew 1.794 uA at ff_hot, over bias_pd_current's 1.5 uA. Fix:
    the multiplier's own branches at half the stack's current and a longer start-up chain,
    1.108 uA (pdown at ff_hot).
77. **The filter-bypass fault crashed bias_mm.** With the bypass open during fc, vcas was
    still rising at the end of bias_mm's 1 us run, so the bench refused to print a figure,
    which is no catch. The fault is aimed at vcas_settle in the bias bench instead, where
    it reads 1327 ns against 0 ns (tt, patched copy).

The derivations that bias_mirror's comments used to carry:

- Mirror ready. After a PD pulse shorter than the turn-off, vcas is still high, and stacks
  closed on a mirror that is still starting would discharge it within nanoseconds and kick
  the drain line (note 35). rdy comes from 1/25 of MP0 against three 0.42/10 nfets in
  series, so it rises near half of the mirror's current. MP3's gate switch does not wait
  for rdy, because connecting its gate pulls vbp up and would reopen rdy.
- PD sink. The sink copies at 0.4 a current that vcs sets through a 0.69/75 poly resistor,
  sampled on CH (0.5 pF, through a minimum-size switch for the least charge injection) at
  the PD edge. A sink taken from iref would follow the cells' current over the corners.
- Keeper. MWK carries tens of uA below 0.5 V, far more than the leakage into vcas, and
  holds vcas at 0 after a power-up with PD high when CH holds nothing. Its gate waits for
  vcas to fall under 0.3 to 0.5 V, because a keeper on from the PD edge would outpull the
  sink at the fast corners.
- Power-up path. MNIS is on the drain side so that MNI's source stays at vss. MPI slews the
  20 nF on VGT in about 15 us at ss_cold (hand estimate). The init switch is an lvt pfet
  because a plain pfet with its source near mid-rail at ss_cold has under 0.2 V of
  overdrive (note 33). vgi is clamped in power-down, since left floating it rises with the
  leakage of MP1 and MPI, which the wide init switch passes into VGT (note 37).
- MPUI. MN1 still sinks iref while init keeps bias_ref on with PD high, and MPU alone lets
  vbp sag at ff_hot until MP2 lifts vcas (note 34). MPUI acts only then, because at an
  ordinary PD edge a fast vbp turns MP2 off before the stack opens.

## Bias loops, drivers and wire loads

The stab bench breaks each loop at the gates that its net drives, inserts a 0 V voltage
probe and a current probe, and combines two .ac runs into the loop gain (Middlebrook's
double injection). Loops: the beta multiplier (vn), the replica loop into VGT, the same
during fc, the power-up replica (init high, PD low and high), and the hold bias's beta
multiplier (hn, PD high). It also steps the mirror-ready path through a 300 ns and a 4 us
power-down, starts the reference from a 1 us and a 1 ms supply ramp, and starts the hold
bias at a PD edge. Figures from `signoff sim signoff/listral.toml stab --corner C` before
the hold's last change:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| beta multiplier, loop gain (dB) | -4.45 | -4.67 | -4.50 | -4.55 | -4.32 |
| replica loop, phase margin (deg) | 97.9 | 90.4 | 93.1 | 107.8 | 105.5 |
| replica loop, unity crossing (MHz) | 382 | 347 | 314 | 448 | 416 |
| replica loop during fc, phase margin (deg) | 90.0 | 89.8 | 90.0 | 90.0 | 90.1 |
| power-up replica, phase margin (deg) | 156.7 | 151.0 | 156.3 | 156.0 | 149.8 |
| power-up replica with PD high, phase margin (deg) | 151.1 | 171.2 | 149.8 | 151.5 | 144.6 |
| rdy crossings after its first rise | 0 | 0 | 0 | 0 | 0 |
| vbp overshoot (%) | 1.38 | 1.24 | 0.67 | 1.83 | 1.84 |
| supply at half of iref, 1 us and 1 ms ramp (V) | 1.25, 1.21 | 1.31, 1.28 | 1.21, 1.14 | 1.30, 1.28 | 1.18, 1.14 |

78. **The beta multipliers' loop gain never reaches unity.** Broken at the gates that vn
    drives (MN2 and the start-up's MS2), the reference is positive feedback of -4.3 to
    -4.7 dB, flat to 10 MHz, and the hold bias's multiplier -8 dB. Such a loop cannot
    encircle -1. The bench says so and prints its margin as 180 deg, so pm_min_deg is set
    by the replica loops. A positive-feedback loop above unity at low frequency (a latch)
    is an error, not a figure.
79. **The power-up replica rests near unity at ss_cold.** With init high the wide lvt switch
    joins vgi to VGT, and once VGT's decap is a short the gain rests near -7.5 dB and is
    still -13.8 dB at 10 GHz (tt), +1.1 dB from 1 MHz to 1 GHz at ss_cold. The bench takes
    a sweep as complete when the gain at its top is under 0.5 and falling, and takes the
    least margin over every crossing.
80. **The reference settles within its supply ramp.** iref reaches half its final value
    at 1.14 to 1.31 V of supply and is within 2 % before the end of both ramps at every
    corner, so both start-up figures are 0. They are measured from the end of the ramp,
    because iref follows the supply by about 1.5 % from 1.71 to 1.8 V.
81. **A kit buffer on the bench clock costs time points.** Its 0.1 ns edges at every clock
    edge took the bias bench at tt from 279 s to past 600 s and powerup from 231 s to
    868 s. Fix: the clock stops during PD, as the datasheet asks of the host, and runs
    again 0.5 us before PD falls (bias 178 s at tt before the hold's last change). The init
    window needs 4096 clocks through the whole of powerup, so powerup and powerup_pdhigh
    feed the sequencer's clock from the bench source. No analog block sees the clock, and
    PD and rst_n keep their buffers. This is listed in signoff/pending.
82. **A kit buffer alone on the PD pin made the wake bench crawl.** With the sequencer's
    co-simulation in the deck and PD from a buf_2 with nothing but gates on the node, wake
    at tt ran past 24 min against 126 s with an ideal PD. With 1 pF on the pin a cut-down
    deck took 35 s, and with a buf_16 45 s. The cause was not found. Fix: every bench that
    drives PD loads the pin with 1 pF, the pin and wiring capacitance of the macro's input.
83. **A running bench clock counts in the power-down current.** Fix: the drivers of PD,
    clk and rst_n sit on a rail of their own (vio), the sequencer's output cells on the
    macro's supply, and pdown stops the clock 0.2 us after PD rises. The sequencer's
    leakage is added from a Yosys synthesis of wake_seq against the kit's Liberty at the
    corner: 0.490 uA (67 cells, ff 100 C 1.95 V) at ff_hot.
84. **20 GHz is where mu is least on the re-centred cell.** mu_min is 1.561 at tt, and it
    is mu at 20 GHz itself, so the end point that the sweep used to miss sets the row. mu
    fell from 2.65 with the earlier cell; it stays above 1.5 at every corner.
85. **The stab bench lost its hold loop when the start-up chain grew.** The device that hn
    drives in the hold's start-up moved from XHS3 to XHS5, and the bench stopped with an
    error naming XHS3, as it should. Fix: the bench names XHS5.

86. **The wake transient stopped at the PD edge at ss_hot.** In the CI run of commit
    33c7584, wake and wake_short at ss_hot ended 6 ns after PD rose with "timestep too
    small" on node sr of bias_ref, where MN2's source met the n+ diffusion part of Rb, whose
    model carries junction diodes to the body on both ends; a scratch copy with Gear
    integration or a looser trtol stopped at the same point. Fix: the poly tail on sr and
    the diffusion below it, which leaves Rb's value unchanged. wake at ss_hot then settled
    in 62 ns (`signoff sim` on a scratch copy of the configuration).

87. **wake_short read the end of its run 1.1 % off at ss_hot.** The re-centred cell gives
    a second harmonic of about 1.3 % at the output, and the per-cycle fit (offset, slope,
    sine and cosine) is not orthogonal to it through the slope term, so the tone read up to
    0.6 % off depending on where a cycle window starts. The reference window before PD
    rose and the tail window started 0.85 ns apart in phase, and the end of the run read
    +1.10 % off (`signoff sim signoff/listral.toml wake_short --corner ss_hot` on commit
    4d49455). A step of at most 50 ps changed nothing (+1.01 %). Fix: the fit includes the
    second harmonic; a test reads a tone with 1.3 % of it at four window phases within
    0.05 %. The same waveforms then read 40 ns, and powerup_pdhigh at ss_cold 64 ns
    instead of 146 ns (wake_measure.py on the waveforms of the CI run of 33c7584).

88. **The Rb swap only moved the stop to ss_cold.** In the CI run of commit 01f85fb, wake
    and wake_short at ss_cold stopped 7 ns after PD rose with "timestep too small" on the
    node between Rb's poly and diffusion. The power-down clamps of minimum length pulled vn
    and vp to the rails in a few hundred picoseconds. Fix: both clamps at L = 1 um. On the
    fix, wake_short at ss_cold read 40 ns and wake 64 ns, pdown at tt ran through, and the
    stab bench at ss_cold read pm_min_deg 89.8 (`signoff sim signoff/listral.toml BENCH
    --corner C`, one at a time); the bias bench at ss_cold and the full sign-off were not
    run on it.

The wire loads of the schematic bias blocks are plain capacitors, one a net, from a routed
length estimated for blocks of about 100 x 80 um at 0.085 fF/um (minimum-width met1 to
substrate in the kit's nominal tech LEF: 25.8 aF/um2 and 40.6 aF/um of edge), each
marked `* wire load`.

## Crossings of the re-centred design

Each block's shortest bench was run once outside CI at the four crossings, on a copy of
signoff/listral.toml whose corners are the crossings (`signoff sim` with the extracted core
and the schematic bias blocks, on commit 87c882e): linecap and sparam at ss, 1.71 V, -40 C
with res and cap low, the bias bench at all four, and wake at ff, 1.71 V, 85 C.

| crossing | line match | s21_100m | flat_3g | s11 | mu | vgt_hold | slope |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, res and cap low | 3.55 % | 7.62 dB | 1.15 dB | -16.7 dB | 1.55 | **1.53 %** | 18.7 mA/us |
| ff, 1.71 V, 85 C, res and cap low | | | | | | 0.96 % | 11.8 mA/us |
| tt, 1.8 V, 27 C, res high, cap low | | | | | | 0.59 % | 9.1 mA/us |
| tt, 1.8 V, 27 C, res low, cap high | | | | | | 0.74 % | 12.8 mA/us |

The line sections now meet 5 % at the crossing that parted them by 7.42 %, because the
drain pad's oxide and the gate section both follow the process. The hold bias misses 1 %
at the cold crossing as it does at ss_cold (note 74), and the row stays listed.
wake at ff, 1.71 V, 85 C settles in 42 ns with the drain line at most 1.753 V (review R20;
84 ns at ff_hot before the release was mended).

## Run time

Wall time of each bench at each corner in the CI run of commit 01f85fb (`.ci/run`, 8 cores,
benches running side by side, so each figure includes the load of the others; read from
the run folders' file times while the run was still in its last benches). Listral's rows
took more than 50 minutes, against 946 s for the rows of 2a1c17d, so CI misses its
30-minute aim (listed in signoff/pending). A blank is a bench still running or with no
corner; pdown at tt and stab at ss_cold show file times that do not span their runs, and
wake and wake_short at ss_cold stopped early (note 88).

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias | 617 s | | 648 s | 614 s | 652 s |
| powerup_pdhigh | 617 s | 564 s | 564 s | 553 s | 504 s |
| powerup | 593 s | 581 s | 599 s | 597 s | 618 s |
| wake_pdstart | 414 s | 415 s | 432 s | 457 s | 441 s |
| wake | 342 s | | 296 s | 295 s | 283 s |
| stab | 292 s | | 284 s | 287 s | 209 s |
| prbs | 199 s | 186 s | 222 s | 193 s | 208 s |
| wake_short | 158 s | | 173 s | 198 s | 194 s |
| compress | 139 s | 128 s | 117 s | 129 s | 135 s |
| pdown | | 77 s | 76 s | 74 s | 68 s |
| ringdown | 50 s | 66 s | 64 s | 64 s | 62 s |
| model, power, sparam, noise, linecap | 1 to 13 s | | | | |
| flow (no corners) | 145 s | | | | |
| seq (no corners) | 1 s | | | | |

Run alone, one corner of bias takes about 270 s and of powerup about 360 s (helper runs on
the merged design); the 60-unit hold stack doubled the bias bench, and the kit buffers and
the on-state copy in wake_pdstart added the rest.

## The 1024-clock power-up

wake_seq's init window is 1024 clocks, 10.24 us at 100 MHz. Within it a slew path in
bias_mirror charges the 20 nF on VGT and Cac_in, and the power-up replica sets the level.
The slew path adds up to 52 iref into vg (3.61 mA at ss_cold with vg at 0.4 V) while VGT is
more than about 2 % under the replica's level. Its sense is two units of the replica on the
replica's cascode bias (M1S, M2S and RSS, half of RSR), fed from pi at 5/6 of the replica's
density, so that it takes its whole feed 1.8 to 2.0 % under the level at every corner
(scratch DC sweeps). The rest of the feed is mirrored four times into a pfet diode and 6.5
times into vg. MLU holds the output off whenever init is low, and nothing of it draws on
vbp or vcas. The power-up replica is thirty times the replica, and the init switch XMTI an
lvt pfet of 480/0.35, so that VGT and Cac_in settle from where the slew path stops with
about 2.7 us on their 20 nF at ss_cold.

powerup judges VGT and rfin (Cac_in's chip side) 2 us after init falls against the main
replica's vgi with PD low, from the 10 us supply ramp and, through the t_ramp of its rows,
from a 1 us ramp. powerup_level takes two operating points of the bias blocks with init
high and then low. It gives the power-up replica's level against the main vg and the slew
path's current at that level, which must be nothing. t_startup is 15 us: the init window
ends 11.7 us after the supply reaches 1.71 V on the 10 us ramp.

The bench clock of the power-up benches is a kit buf_2 on the bench rail vio, in bursts: 20
cycles from the supply at 1.2 V, then from 0.5 us before rst_n rises to a few cycles past
the window, and in powerup_pdhigh again from 0.5 us before PD falls.

The power-up figures in the CI run of d6c546b, and at the four crossings outside CI (`signoff
sim` on a copy of signoff/listral.toml whose corners are the crossings, commit d6c546b):

| corner | startup_us, 10 us and 1 us ramp | VGT against vg, 10 us and 1 us ramp | level_off_pct | slew at the level |
|---|---|---|---|---|
| tt | 3.30, 5.09 | 0.085 %, 0.204 % | 0.027 % | 0.008 uA |
| ss_cold | 3.94, 5.54 | 0.484 %, 0.731 % | 0.261 % | 0.0001 uA |
| ss_hot | 3.56, 5.52 | 0.396 %, 0.600 % | 0.269 % | 0.066 uA |
| ff_cold | 3.07, 4.60 | 0.131 %, 0.073 % | 0.207 % | 0.0006 uA |
| ff_hot | 2.85, 4.72 | 0.193 %, 0.126 % | 0.285 % | 0.189 uA |
| ss, 1.71 V, -40 C, res and cap low | 3.28, 4.90 | 0.357 %, 0.471 % | 0.267 % | 0.0001 uA |
| ff, 1.71 V, 85 C | 2.52, 4.74 | 0.194 %, 0.118 % | 0.270 % | 0.156 uA |
| tt, res high, cap low | 3.62, 5.33 | 0.113 %, 0.277 % | 0.028 % | 0.007 uA |
| tt, res low, cap high | 2.96, 4.79 | 0.066 %, 0.146 % | 0.027 % | 0.010 uA |

rfin reads within 0.005 % of VGT in every run. wake_after_powerup reads 34 to 64 ns with PD
falling at 15 us. The bias bench at the same four crossings reads the hold 1.53, 0.92, 0.59
and 0.74 % off vg (listed), vcas_settle 0 ns, the steepest fall of the cells' current 18.7,
11.8, 9.1 and 12.8 mA/us, and the bias blocks' PD current 0.71 to 0.95 uA.

89. **init stayed low until the clock burst.** In the first powerup run at tt VGT sat at
    0.02 V until 10.5 us. The sequencer's model takes its power-on reset only on a clock
    edge, and the buffer on the ramping vio passes no edge early in the ramp. Fix: a burst
    of 20 cycles once the supply is at 1.2 V.
90. **The slew output leaked into vg.** With MLO at L = 0.15 um the off output leaked
    0.55 uA at ff_hot and put VGT 2.5 mV above vgi through the vg switch (scratch DC sweep).
    Fix: L = 0.2 um, 1.24 nA off at ff_hot (powerup_level).
91. **A plain sense did not track the replica.** One unit of M1R with its source on vss put
    the slew's threshold between -5.4 and -10.3 % of the level over the corners, and half of
    it moved the threshold onto the level (scratch DC sweeps). Fix: a scaled replica with its
    own degeneration and cascode, -1.8 to -2.0 % at every corner.
92. **VGT and rfin missed 1 % of vg at the slow corners with a power-up replica ten times
    the replica**: 1.30 % at ss_cold and 1.17 % at ss_hot from the 10 us ramp, 1.66 % and
    1.62 % from the 1 us ramp (powerup and its 1 us variant at the five corners on
    c20233d). Once the slew path had stopped about 2 % under the level, only the replica's
    5 to 7 mS pulled VGT on, through XMTI's 165 ohm: a time constant near 7.5 us, and VGT
    was 1.53 % under the main vgi when init fell (the 1 us ramp at ss_cold with VGT saved).
    XMTI twice as wide gave 1.42 %. A threshold closer to the level would let the slew path
    set the level under mismatch (review R41). Fix: the power-up replica thirty times the
    replica and XMTI three times as wide, 0.73 % at ss_cold from the 1 us ramp (`signoff
    sim signoff/listral.toml powerup --corner ss_cold --at t_ramp=1u`). What remains is the
    power-up replica's own offset from the main replica (0.26 % at ss_cold in
    powerup_level) and about 0.2 % still settling when init falls.
93. **vcas_settle depended on where PD falls in a clock period.** fc rises with PD's fall
    and fell on the eighth clock edge, so the window lasted 70 to 80 ns. With a 72 ns window
    vcas was 4.75 % short when fc fell at ss_cold and settled 360 ns later (56 ns at ss_hot;
    the shortened bias deck with fc from a kit gate), and with the sequencer in the deck
    388 ns. The bias bench had read 0 ns because its PD pin, 3 ns slow into its 1 pF, left
    the window at 82 ns. Fix: fc falls on the ninth edge, so the window lasts 80 to 90 ns;
    the bias and stab benches take the shortest one, 80 ns, from a kit nor gate.

## Run time within the budget

A transient's cost is its time points times its devices, and every clock edge is a
breakpoint of the whole circuit. The benches were cut on those two levers, each figure kept
with its meaning. CPU time (user plus sys) of one run at tt, from `/usr/bin/time -f "%U %S"
signoff sim signoff/listral.toml BENCH --corner tt --samples 0`. "Before" is commit 6309400
run side by side with "after" where both are given, so that both carry the same load; the
bias benches' "before" is a run of every bench at tt, eight at a time, on 6309400.

| bench | before (s) | after (s) | what changed |
|---|---|---|---|
| bias | 398 | 12 to 17 | one 6.4 us run from the operating point in place of 26 us: PD held for t_pd_min (5 us) in place of 20 us (about 23 s); fc from a kit nor gate with the sequencer's shortest window in place of its model and 700 clock cycles (about 40 s); the hold error and the PD current from the copy held in power-down from its own operating point |
| pdown | 53 | 8 to 10 | the entry run ends at 5.3 us, once the cells' current is under 1 %; the PD current from the PD-high operating point and a 2 us transient; no sequencer |
| stab | 146 | 41 to 45 | no sequencer in the mirror-ready step (146 to 65 s); the 1 us ramp run 12 us in place of 20 us, the 1 ms ramp at 500 ns steps, the hold start-up 9 us in place of 21 us (65 to 45 s) |
| bias_mm, 30 samples | 163 | 86 | on values from the operating point and a 210 ns run (163 to 128 s); steps of at most 0.2 ns (128 to 86 s) |
| wake | 166 | 104 | KLU (10 %); the clock only through reset and the wake-up (7 % of the points); the tone gated off 2.5 us after PD rises in place of 4 us, and steps up to 5 ns while it is off (32 % of the points) |
| wake_pdstart | 140 | 74 | the on-state copy's tone gated on with the judged copy's; the clock only through reset and the wake-up |
| wake_short | 63 | 33 | the clock only through reset and the wake-up (16 % of the points); PD rises at 0.25 us (17 %) |
| prbs | 103 | 45 | steps up to 5 ps in place of 2 ps (103 to 48 s); KLU |
| compress | 73 | 54 | 28 steps to +3 dBm available in place of 35, 5 dB past the highest compression point; KLU |
| power, 30 samples | 178 | 47 | steps up to 5 ns: the on state needs no 0.1 ns cap |
| powerup | 293 | 119 | the init window of 1024 clocks, the run ending 2 us after it (23.3 us in place of 56 us); the buffered clock in bursts |
| powerup_pdhigh | 330 | 175 | as powerup, PD falling 15 us after the supply reaches 1.71 V in place of 45 us |
| powerup at the 1 us ramp | | 135 | new |
| powerup_level | | 2 | new |

The power-up benches stay above the 100 s aimed at: the 1024-clock window with a kit
buffer on the clock costs about 2,200 breakpoints a run.

KLU gave the same figures everywhere it was tried. It saved about 10 % in wake, compress and
prbs, nothing in wake_short, ringdown, sparam, power, bias, pdown and bias_mm, and made the
stab step slower (14.1 against 12.9 s). It is kept where it saved time.

The faults run side by side, and each reruns its row at every corner, one after another:
bias_filter_bypass on the short bias bench took 81 s for its five corners and
bias_rsr_length 152 s for its 30 samples (`signoff run signoff/listral.toml --only faults` on
739cc8f, which then starts a whole spec run of its own, stopped there).

Wall time of each bench at each corner in the CI run of commit d6c546b (`.ci/run` on a clean
clone, 8 cores, benches side by side, read from the run folders' file times). The whole run
took 12 min 29 s and 74.9 CPU-minutes (user 72 min 43 s, sys 2 min 11 s): listral's rows
576 s, its faults 104 s, and before them the set-up, pytest (98 tests) and the two drawn
cells' sign-off. The run of 6309400 took 75 min 25 s and 312 CPU-minutes.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| powerup, 10 us ramp | 103 s | 108 s | 112 s | 114 s | 108 s | 545 s |
| powerup, 1 us ramp | 114 s | 120 s | 117 s | 112 s | 113 s | 576 s |
| powerup_pdhigh | 145 s | 157 s | 166 s | 166 s | 161 s | 795 s |
| wake_pdstart | 97 s | 76 s | 105 s | 77 s | 90 s | 445 s |
| wake | 86 s | 85 s | 89 s | 85 s | 82 s | 427 s |
| compress | 47 s | 45 s | 43 s | 46 s | 46 s | 227 s |
| prbs | 45 s | 46 s | 43 s | 43 s | 46 s | 223 s |
| stab | 42 s | 39 s | 40 s | 42 s | 43 s | 206 s |
| wake_short | 31 s | 32 s | 30 s | 30 s | 28 s | 151 s |
| ringdown | 26 s | 28 s | 27 s | 30 s | 24 s | 135 s |
| bias | 11 s | 11 s | 12 s | 12 s | 12 s | 58 s |
| pdown | 7 s | 7 s | 7 s | 6 s | 6 s | 33 s |
| model | 5 s | 4 s | 4 s | 4 s | 3 s | 20 s |
| noise | 3 s | 3 s | 1 s | 3 s | 1 s | 11 s |
| sparam, power, linecap, powerup_level | 1 to 4 s | | | | | |
| sparam and power, 30 samples at tt each | | | | | | 105 s |
| bias_mm, 30 samples at tt | | | | | | 102 s |

The faults ran side by side in 104 s: the longest is bias_rsr_length, whose row reruns
bias_mm's 30 samples one after another. A later CI run, of commit d01774c, which adds the
slew path's loop to stab (note 99), took 14 min 49 s and 87.5 CPU-minutes (user 85 min 1 s,
sys 2 min 29 s), listral's rows 678 s and its faults 127 s, with the same figures. Its
benches ran 10 to 25 % longer than in the run of d6c546b with the same decks (powerup_pdhigh
185 to 200 s a corner, wake_pdstart 104 to 128 s), and stab 43 to 58 s. The last, of
9bec5b2 (ringdown without KLU, note 95), took 13 min 22 s and 79.0 CPU-minutes (user 76 min
45 s, sys 2 min 18 s), rows 600 s and faults 105 s.

94. **KLU made wake_pdstart five times as long** (400 against 74 CPU-s at tt, the same 48 ns).
    From the PD-high operating point the step was cut eightfold again and again where
    nothing moves, 3,540 points from 0.05 to 0.7 us against 661 without KLU. The cause was
    not found. Fix: no KLU in wake_pdstart.
95. **KLU moved the ring-down figure**, which sits at the solver's noise floor, and saved no
    time: 159.47 against 161 dB at tt on 6309400's cells, and 150 to 163 dB against 159 to
    160 dB over the corners on d6c546b's (CI run of d01774c, where KLU had stayed in the
    deck, against `signoff sim` of each corner without it). Fix: ringdown keeps its solver
    (159 to 160 dB in the CI run of 9bec5b2).
96. **The power-down current rises for tens of microseconds after PD.** Floating inner nodes
    of bias_mirror (o4, o5) and iref charge by leakage, and copy A's current went from
    0.54 uA 3.7 us after PD to 0.73 uA at 9.7 us (tt). A short hold reads it low. Fix: the
    current is taken at the PD-high operating point followed by a short transient whose
    halves agree within 2 %: 0.742 uA at tt against 0.7425 uA from the earlier 20 us hold.
97. **pdown's second run lost the first run's value** ("&vdmax: no such variable"), since a
    new transient starts a plot of its own. Fix: the value is kept in a control variable.
98. **vbp's overshoot follows fc's edge to a tenth of a nanosecond**: 1.05 to 1.40 % at tt
    for bench fc edges up to 2 ns apart, the race between the fast-charge switch and the
    mirror's start. The stab step takes fc from a nor gate on the PD pin, as the sequencer
    makes it; the worst corner reads 1.89 % against 10 %.
99. **The slew path's loop had no margin shown.** At the operating point with init high the
    slew path carries nothing, so the stab bench's power-up loop does not see it. Fix: a
    loop of its own in stab, broken at MLM's gate with 300 ohm on VGT, which holds VGT under
    the threshold at every corner: loop gain 5.4 to 6.2 dB, unity near 0.13 to 0.32 MHz on
    the 20 nF, phase margin 135.9 to 139.7 deg (stab in the CI run of d01774c). Loads of 150
    to 600 ohm put its gain between -12.5 and 8.5 dB, with at least 130 deg wherever it
    reaches unity; at 120 ohm at ss_cold, and at 400 ohm and above at some corners, the
    sweep's top did not fall, which the margin routine refuses.

## One replica and the refresh

The replica that once served the power-up alone now sets vg in every mode. It is thirty
times the old 1:33 replica (M1I 180/0.15, M2I 270/0.15, nine of the cell's Rs segments in
parallel), fed at 36 iref by MPI from its own diode MPI0 on MNI, with its own cascode bias
vcasr from half a vcas stack (MPIC, MDI1, MDI2). It runs whenever the reference runs: PD
low, init high or a refresh window (rw high). The 1:33 replica, the weak vg switch
(XMTN, XMTP) and the hold bias with its beta multiplier and its 60-unit stack are gone.
The replica reaches vg through XMTI (lvt pfet 480/0.35), which closes while init is high,
while rs is high in a window, and in operation once wk has risen after PD falls. PD rising
opens it at once and only then lets the clamp XMVC pull vgi low. wk is a 20 x 20 um MIM
charged by a 0.42/10 pfet, and it rises 0.46 us (ff_hot) to 0.95 us (ss_cold) after PD
falls, when vgi is within 0.05 to 0.36 % of its level and still settling with the
reference (a scratch copy of the bias deck with vgi and wk saved, tt, ss_cold and ff_hot).
Until then VGT holds its charge.

The replica carries 3.4 mA at tt in operation, which raises the amplifier's power from
28.2 to 34.7 mW at tt (power at tt on 5530fa5). Its gm of about 26 mS is what lets it
settle the 20 nF of VGT and Cac_in within a window and within the init window: the
power-up from the 1 us ramp at ss_cold reads 0.09 % (it read 0.73 % with two replicas), as
the same replica keeps settling VGT after init falls.

The refresh is timed by an oscillator in bias_mirror and counted by wake_seq. bias_osc is a
relaxation oscillator on one node. A current of about 2 nA from a self-biased weak-inversion
reference (four 0.55/20 pfets in self-cascode against a 1:4 pair) charges the node ramp
until an lvt nfet trips at 0.3 to 0.5 V, a pfet pair regenerates ramp to the rail, and a
reset node empties it. The reference runs whenever the supply is up, since at these
currents its nodes take tens of us to settle, and en (PD high and init low) gates only the
trip. The output is a low pulse of 1.6 to 3.3 ns on each trip, buffered by two inverters
onto the wire to the sequencer. wake_seq counts osc cycles while PD is high (cleared while PD
is low, rst_n is low or init is high, with a two-stage synchroniser on the release) and in
every period of P = 11264 cycles raises rw for the last W = 6 cycles and rs from A = 1
cycle after rw rises until C = 1 cycle before rw falls. rw and rs are gated with PD, so a
PD fall ends a window at once.

The oscillator alone (`make osc`, benches/osc.sp on a configuration of its own in
build/osc, commit 5530fa5, its load 23 fF):

| corner | period (us) | current (nA) | en low (nA) | first edge (us) | period within 2 % (us) | shortest low pulse (ns) |
|---|---|---|---|---|---|---|
| tt | 1.465 | 91.9 | 14.6 | 0.003 | 6.88 | 2.57 |
| ss_cold | 1.539 | 74.6 | 12.8 | 0.004 | 5.87 | 3.11 |
| ss_hot | 2.069 | 66.9 | 11.3 | 0.004 | 11.71 | 3.27 |
| ff_cold | 1.288 | 108.0 | 17.4 | 0.002 | 5.98 | 1.63 |
| ff_hot | 1.361 | 167.6 | 112.5 | 0.002 | 7.75 | 2.20 |
| ss, 1.71 V, -40 C, res and cap low | 1.526 | 74.6 | 12.8 | 0.004 | 5.78 | 3.24 |
| ff, 1.71 V, 85 C | 1.232 | 160.1 | 82.4 | 0.003 | 5.74 | 2.62 |
| tt, res high, cap low | 1.456 | 95.3 | 14.5 | 0.003 | 6.80 | 2.47 |
| tt, res low, cap high | 1.475 | 93.1 | 14.6 | 0.003 | 6.96 | 2.51 |

The deck's period is taken over cycles 7 to 11 after en rises. The period keeps creeping
for tens of us as the reference recovers from the switching: the refresh bench reads 1.62
to 2.40 us a cycle in the cycles before its window, and stab 1.52 us at tt after 20 us.
The count's figures use those later periods.

P, W, A and C follow from three bounds. The droop between windows must stay within 0.3 %
of vg where the decaps' insulation is least (1 Gohm at 85 C on 20 nF), so the period is at
most 30 ms at ss_hot, where the oscillator is slowest. The windows' charge averaged over a
period must leave the PD current under 5 uA at ff_hot with the idle current and the
sequencer. And the strong path's B = W - A - C cycles must bring VGT from 2 % off to under
0.3 %: VGT and Cac_in settle together with 1.9 to 2.6 us (ff_cold to ss_cold), longer than
the 0.7 to 1.3 us of VGT alone, since Cac_in charges through the termination and the
source. A = 1 cycle covers the reference's start-up and vgi's settling (1.1 us at ss_cold
after a PD fall), and C = 1 cycle opens XMTI before the replica stops.

The PD current at ff_hot (pdown, commit a6ef0b9):

| part | uA |
|---|---|
| idle between windows, transistors (bias blocks, oscillator, cells' leakage) | 0.571 |
| one window's charge, 47.4 nC, over a period of 18.3 ms | 2.591 |
| the sequencer's leakage from Liberty (151 cells) | 0.978 |
| pd_current | 4.140 |

The sequencer's switching at the osc rate is not in that figure, since its cells are not
simulated. From the Liberty switching energy of its 18 flops clocked by osc, about 1 pJ a
cycle, it adds about 0.4 uA at ff_hot, which would bring the PD current to about 4.5 uA.

The refresh bench starts from the operating point with PD high, which stands for a late
point of a long power-down (CH's sample leaked, vcas at 0), with VGT held 2 % under the
part's own vg by a bench switch that opens at 1 ns. An on-state copy of the bias blocks on
a supply of its own gives that vg in the same transient, since the sequencer's
co-simulation runs in one analysis only. The deck compiles the sequencer with a period of
W + 4 and an init window of two clocks, and stops where the next window opens. It reads
VGT at the window's end, vcas and the cells' current through the window, the window's
charge above the idle current, the oscillator's period and the droop over a period from the
leakage out of VGT and the gate line (the decaps' insulation and the macro's vgt and rfin
pins). pdown runs the same window with VGT at vg for the PD current, at ff_hot alone. The
decaps' insulation is a resistor across each capacitor with tce = -1/(60 log10 1.01) about
a tnom of 25 C: 9.26 Gohm at 27 C, 121 Gohm at -40 C and 1.00 Gohm at 85 C (refresh bench).

The refresh figures at the corners (refresh on a6ef0b9) and at the four crossings
(`signoff sim` on a copy of signoff/listral.toml whose corners are the crossings, commit
a6ef0b9):

| corner | VGT against vg at the window's end | droop a period | period (ms) | window charge (nC) | idle (uA) |
|---|---|---|---|---|---|
| tt | 0.084 % | 0.020 % | 19.2 | 40.2 | 0.085 |
| ss_cold | 0.154 % | 0.001 % | 18.8 | 30.4 | 0.071 |
| ss_hot | 0.040 % | 0.254 % | 27.0 | 54.2 | 0.074 |
| ff_cold | 0.095 % | 0.001 % | 16.3 | 34.0 | 0.098 |
| ff_hot | 0.068 % | 0.052 % | 18.3 | 47.3 | 0.571 |
| ss, 1.71 V, -40 C, res and cap low | 0.095 % | 0.001 % | 18.7 | | 0.070 |
| ff, 1.71 V, 85 C | 0.094 % | 0.061 % | 16.6 | 40.6 | 0.459 |
| tt, res high, cap low | 0.107 % | 0.020 % | 19.1 | 34.4 | 0.084 |
| tt, res low, cap high | 0.062 % | 0.020 % | 19.3 | 48.1 | 0.085 |

vcas stays under 0.11 mV and the cells' current under 0.09 uA through every window. At
the same four crossings (commit 6d37900) the bias bench, powerup_level and wake_pdstart
meet every row: the wake from a long PD takes 42 to 54 ns with the tone 0.36 to 0.67 %
from the on state, PD rising inside the init window leaves VGT within 0.005 % of vg, and
the cells' current falls at most 18.5 mA/us. The
hold that missed 1 % at ss_cold (1.60 %), ff_cold and ff_hot and at the cold crossing
(1.53 %) is met with margin. Under mismatch (bias_mm, 30 samples at tt) each sample's VGT
in a window's strong-path phase and in the init window sits within 1e-8 % and 2.4e-4 % of
its own on-state vg: one replica sets all three.

The mode changes are in the benches that already cover them. The wake bench adds three
power-downs, each of t_pd_min, whose PD falls 100 ns after rw rises (the reference just
starting), three cycles into the window with rs high, and 30 ns after rw falls (the
reference stopping), with rw and rs from bench buffers shaped as the count makes them;
wake_150ns judges the worst of the four wake-ups. wake_pdstart starts with VGT 0.3 % under
the on-state copy's vg, where a period's droop at its limit leaves it, and prints the
tone's largest deviation from the on state after the wake (row tone_long_pd). powerup_level
raises PD inside the init window from its operating point and lets init fall with PD high.
stab takes the replica's loop in a window (PD, rw and rs high) and the oscillator's start-up
from PD rising.

100. **A counter of transistors in bias_mirror would have cost the budget.** 300 static
     MOSFETs added to bias_mirror took wake_short at tt from 49.5 to 144.7 CPU-s (a scratch
     copy of 657bf00, both runs side by side). Fix: the count is logic in wake_seq, on the
     oscillator's clock, and bias_mirror holds the oscillator alone (28 MOSFETs).
101. **The trip pulse fell short on the wire.** With the oscillator's single output
     inverter (nfet 0.42/0.5) on bias_mirror's 12.8 fF wire and the 10 fF pin, the low
     pulses reached only 0.47 to 0.83 V and cycles were lost (stab at tt on 371a013).
     Fix: a buffer of two inverters.
102. **A divide-by-two on the pulse toggled twice.** A pair of latches clocked by the 2 ns
     pulse and its complement let the toggle run through both latches while the clocks
     overlapped, and osc came out as a 3 ns pulse every 0.3 us (`make osc` at tt on a scratch
     edit). Fix: dropped; the buffered pulse is the clock.
103. **The trapezoidal rule lost oscillator cycles.** With it and steps of 5 to 20 ns the
     ramp rang at each trip, the periods scattered by 10 % (stab) and the pdown deck reached
     no window by 60 us (pdown at tt on 388b10f). Fix: Gear and steps of at most 5 ns in the
     refresh and pdown decks and in stab's oscillator deck (1 ns there).
104. **The oscillator's current and period creep after PD rises.** Its current rose 17 %
     between the first and the last idle cycle before a window (refresh at tt), and at
     ss_cold the bias bench's copy in power-down fell from 121 to 38 nA within 8 us. The
     cause is the nA reference recovering from the switching; the decaps on pg and nb
     shortened it from about 19 to 10 % in the first cycle. Fix: the refresh bench accepts
     idle cycles within 25 %, bias_pd_current is read from the refresh bench's idle current
     over whole cycles, and the bias bench loses its power-down copy.
105. **A period of 16384 cycles was too long at ss_hot.** The oscillator's 2.4 us there
     gave 39 ms, over the droop's 30 ms, while the window of W = 8 cycles already took 2.4 uA
     at ff_hot. Fix: W = 6 (A = 1, C = 1) and P = 11264: 27.0 ms at ss_hot, pd_current
     4.14 uA at ff_hot (refresh and pdown on a6ef0b9).
106. **Weak-inversion ratios did not hold with wide devices.** A 4x wide 0.42 um pfet
     carried about a third of its share, and the reference's loop gain was 0.74 in place of
     2.7 (a DC sweep with the loop broken); a pfet with nf above 1 at L = 2 um stopped the
     BSIM model. Fix: unit devices with m. (m copies share one mismatch draw, so the
     reference's mismatch is understated.)
107. **The oscillator's first start-up latched.** Pulling pg low latched 3.9 uA with the
     self-cascode dead (tt transient). Fix: a pfet into nb, released once pg falls.
108. **A pfet of 0.42/20 fails the ss model check**, and the first nine-corner run lost
     both ss corners. Fix: W = 0.55 um.
109. **The oscillator stalled at tt.** The reset pull-up at L = 0.5 um leaked more than its
     starved sink; mirrors at an L other than their diode's did not copy in weak inversion;
     the lvt trip nfet at L = 0.15 um leaked at ramp = 0. Fix: the pull-up at L = 4 um, the
     mirrors at their diode's L with m, the trip nfet at L = 0.5 um. At L = 2 um one pulse
     at ff_cold stopped short of the output's threshold (one period of 2.70 us).
110. **The oscillator draws more than a few tens of nA**: 67 to 168 nA over the corners
     with its buffer, 112 nA of it at ff_hot with en low, most of it leakage of the
     always-on reference and the buffer, and the pulse's charge on 23 fF. It is counted in
     the idle current (0.571 uA at ff_hot) and left as it is.
111. **The sequencer's leakage doubled** with the count (0.43 to 0.98 uA at ff_hot, 61 to
     151 cells, pdown's post step). It stays in the budget above.
112. **wake_pdstart read no settled tone** once the hold bias was gone (tt, "-24.95 %"):
     the operating point with PD high leaves VGT where leakage balances, far below vg. Fix:
     VGT starts 0.3 % under the on-state copy's vg, set at the operating point by a bench
     switch that opens at 1 ns.
113. **The strong path closes after the wake cases' records end** (0.68 us after PD falls
     at tt; the records end at 0.6 us). wake_pdstart, whose run goes on to 1 us, sees it:
     the tone's deviation peaks at 0.61 % at 663 ns against 0.45 % before. It is within the
     2 % of tone_long_pd and left as it is.
114. **The refresh bench needed a cheap window.** The count is held clear while init is high,
     so a window within microseconds needs a short init too: the first run with the 1024
     clocks took 266 CPU-s, 93 % of it in the clock's points. Fix: the deck compiles the
     same RTL with P = W + 4 and M = 2. An operating point before the transient left the
     sequencer dead ("VVP simulation has already run"), hence the on-state copy; KLU took the
     run from 27 to 277 CPU-s.
115. **The insulation moved sparam's fourth digit** (s11_max -24.151 to -24.154 dB, mu_min
     1.5617 to 1.5585 at tt), since the decaps' 0.09 nA through XMTI flips the sign of its
     nanovolt Vds and with it its small-signal model. It is left as it is.
116. **bias_rsr_length moved to the replica's RSI catches by 0.09 mA.** The same slip, the
     kit's default length, now gives 18.087 mA against the 18 mA of cells_current_mm
     (16.57 mA unpatched), since the larger replica lowered the cells' spread.

Run time of the refresh work, CPU time of one run at tt from `/usr/bin/time -f "%U %S"
signoff sim signoff/listral.toml BENCH --corner tt --samples 0` unless stated: refresh 41 s
(52 to 63 s at ss_cold, ff_cold and ff_hot), pdown 45 s at ff_hot, its only corner,
pd_entry 8 s, bias 18 s (25 s with its power-down copy), wake 217 s (99 s before its three
window cases), wake_pdstart 121 s (83 s), powerup_level 9 s (2 s), stab 52 s (35 s),
bias_mm 120 s for its 30 samples with `-j 2` (116 s before its two operating points a
sample).

Wall time of each bench at each corner in the CI run of commit 86ce09a (`.ci/run` on a
clean clone, empty HOME, CI=true, 8 cores, benches side by side, read from the run
folders' file times). The whole run took 17 min 15 s and 97.0 CPU-minutes (user 94 min
36 s, sys 2 min 25 s): listral's rows 742 s and its faults 224 s (11 of 11 caught).

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| powerup, 10 us ramp | 94 s | 94 s | 102 s | 101 s | 98 s | 489 s |
| powerup, 1 us ramp | 105 s | 115 s | 118 s | 126 s | 120 s | 584 s |
| powerup_pdhigh | 159 s | 157 s | 160 s | 168 s | 156 s | 801 s |
| wake | 172 s | 196 s | 180 s | 186 s | 204 s | 938 s |
| wake_pdstart | 117 s | 103 s | 102 s | 112 s | 117 s | 551 s |
| stab | 54 s | 56 s | 58 s | 71 s | 58 s | 298 s |
| refresh | 51 s | 44 s | 51 s | 59 s | 45 s | 250 s |
| compress | 46 s | 49 s | 47 s | 48 s | 49 s | 240 s |
| prbs | 43 s | 47 s | 47 s | 45 s | 49 s | 231 s |
| wake_short | 34 s | 38 s | 35 s | 32 s | 36 s | 175 s |
| ringdown | 28 s | 30 s | 31 s | 34 s | 28 s | 151 s |
| pdown | | | | | 45 s | 45 s |
| bias | 8 s | 8 s | 7 s | 10 s | 6 s | 39 s |
| pd_entry | 6 s | 14 s | 5 s | 8 s | 6 s | 39 s |
| powerup_level | 7 s | 6 s | 7 s | 8 s | 6 s | 34 s |
| model | 4 s | 4 s | 5 s | 7 s | 5 s | 24 s |
| noise, linecap, sparam, power | 1 to 7 s | | | | | |
| sparam and power, 30 samples at tt each | | | | | | 90 s |
| bias_mm, 30 samples at tt | | | | | | 114 s |
| flow (once) | 101 s | | | | | 101 s |

The faults took 224 s side by side, the longest refresh_strong_path, whose row reruns the
refresh bench at the five corners one after another. The run of 9bec5b2, before this work,
took 13 min 22 s and 79.0 CPU-minutes.

## The oscillator's start-up

bias_osc's reference has a zero-current state as well as its operating point. Its
start-up compares the reference's own current with a small current that needs no
start-up. XMS2, twenty copies of the pg mirror at L = 1 um, pulls start up once the
reference runs; the sink XMSK, three lvt nfets of 0.55/20 in series, pulls it down with a
copy of the current of a diode chain across the supply (four pfets of 0.55/20 and three
lvt nfets of 0.55/20). The chain has no zero-current state, so the sink conducts as soon as the
supply passes the chain's two thresholds, and start is low whenever the reference is dead,
at power-up or at any later time. XMS1 then feeds nb until XMS2 takes start back to the
rail. With the reference running start sits 2.6 mV (ss_cold) to 14 mV (ff_hot) under vdd,
so XMS2 is in its linear region and XMS1 is off. From those levels and the subthreshold
slope, XMS2 could carry 37 nA against the sink's 4.5 nA at ss_cold and 121 nA against
44 nA at ff_hot (scratch decks of bias_osc alone and of the chain with a probe in its
sink, on 3d63bcb). XCS, which held start low only on a fast ramp, is gone. The copies of
XMS2 are made with m and share one mismatch draw, so the comparator's offset under
mismatch is not simulated.

The chain and the sink cost 40 nA at tt and 86 nA at ff_hot. The oscillator alone draws
80 to 254 nA (`make osc` on 3d63bcb), and its period moved by less than 3 % at every
corner and crossing:

| corner | period (us) | current (nA) | en low (nA) | first edge (us) | period within 2 % (us) | shortest low pulse (ns) | after the 1 us ramp (us) |
|---|---|---|---|---|---|---|---|
| tt | 1.437 | 133.1 | 54.6 | 0.003 | 6.87 | 2.50 | 0.99 |
| ss_cold | 1.528 | 80.4 | 21.6 | 0.004 | 5.91 | 3.47 | 2.59 |
| ss_hot | 2.027 | 98.0 | 44.2 | 0.004 | 9.55 | 3.42 | 1.38 |
| ff_cold | 1.253 | 160.6 | 64.2 | 0.002 | 4.74 | 1.63 | 0.71 |
| ff_hot | 1.366 | 253.8 | 198.6 | 0.002 | 6.57 | 1.88 | 0.56 |
| ss, 1.71 V, -40 C, res and cap low | 1.515 | 82.8 | 21.6 | 0.004 | 5.83 | 3.37 | 2.58 |
| ff, 1.71 V, 85 C | 1.243 | 212.9 | 131.2 | 0.003 | 4.57 | 2.44 | 0.78 |
| tt, res high, cap low | 1.426 | 135.2 | 54.6 | 0.003 | 6.79 | 2.55 | 0.98 |
| tt, res low, cap high | 1.449 | 136.9 | 54.6 | 0.003 | 5.53 | 2.61 | 0.99 |

Two benches show the start-up, each on the bias blocks alone as listral connects them,
VGT's decap on vg, the logic pins through kit buffers and osc loaded by a buf_2's input.
osc_start ramps the supply from 0 V with no initial condition and PD low, raises PD 50 us
after the ramp ends and reads the time to osc's first low pulse (under 10 % of the supply
and back over 90 %), from ramps of 1 us, 10 us and 1 ms. osc_dead holds the reference in
its zero-current state with start at vdd through the operating point, with PD high, and
reads the time from their release to the first low pulse; it is the case that tells a
start-up on the reference's level from one on the supply's edge. Each run lasts 10 us past
PD's rise, with a breakpoint source that keeps the steps under 4 ns there, since steps of
50 ns lost the trip pulses and steps of 5 ns through a 1 ms ramp cost some 200,000
points. Their cost at tt: osc_start 38 s, osc_dead 17 s of CPU time.

Both at the corners (signoff sim on 3d63bcb) and at the four crossings (a configuration of
the two benches with the crossings as corners, on 3d63bcb):

| corner | 1 us ramp (us) | 10 us ramp (us) | 1 ms ramp (us) | dead reference (us) |
|---|---|---|---|---|
| tt | 1.32 | 1.32 | 1.34 | 0.57 |
| ss_cold | 1.45 | 1.46 | 1.46 | 2.61 |
| ss_hot | 1.77 | 1.78 | 1.97 | 0.69 |
| ff_cold | 1.15 | 1.15 | 1.16 | 0.48 |
| ff_hot | 1.28 | 1.28 | 1.32 | 0.29 |
| ss, 1.71 V, -40 C, res and cap low | 1.43 | 1.43 | 1.44 | 2.59 |
| ff, 1.71 V, 85 C | 0.98 | 0.99 | 1.04 | 0.46 |
| tt, res high, cap low | 1.29 | 1.30 | 1.31 | 0.57 |
| tt, res low, cap high | 1.34 | 1.34 | 1.36 | 0.58 |

With gmin at 1e-15 in place of ngspice's 1e-12 the figures at tt, ss_cold and ff_hot moved
by less than 0.02 us, so no figure rests on the simulator's own leakage. The refresh at
the five corners and pdown at ff_hot on the same design hold every row: VGT within 0.041
to 0.154 % of vg at a window's end, periods of 16.1 to 26.8 ms, the idle current 0.079 to
0.657 uA and pd_current 4.23 uA at ff_hot (4.14 uA before).

117. **The oscillator's reference stayed dead after a slow supply ramp.** With the supply
     ramped over 1 ms (10 us at ff_hot) and PD rising 50 us later, osc gave no pulse at tt,
     ss_hot, ff_cold and ff_hot (osc_start on 4dd54d3), so no refresh window would open
     and VGT would drift with the decaps' leakage for as long as PD stayed high. XMS1 fed
     nb only while XCS held start low against the rising supply; on a slow ramp start
     followed vdd through XMS2's off-leakage, whose gate sits near vdd with the reference
     dead, and through its capacitance to vdd. Nothing sensed a dead reference later. Every
     bench that ran the oscillator started from an operating point, and the power-up
     benches did not look at osc. Fix: the comparator above, with osc_start and osc_dead.
118. **A leakage sink started the ramps but not a dead reference.** XMS2 at L = 2 um with
     a sink of eight 0.42/4 nfets, gates on vss, started every ramp at every corner (worst
     1.96 us at ss_hot), and XMS2 at L = 2 um without the sink did too. From the dead state
     with start at vdd it restarted only after 0.3 to 1.7 ms (a scratch deck of bias_osc
     alone), and at the cold corners through leakage that is ngspice's gmin rather than the
     devices'. Fix: a sink biased by the diode chain, and osc_dead as a row, since the ramps
     alone cannot tell the two start-ups apart.
119. **A chain of standard devices left the sink at 2 nA at ss_cold.** Three pfets and
     three nfets in the chain gave 1.95 to 37 nA, 18 times apart over the corners, and
     osc_dead took 4.70 us at ss_cold, too close to 5 us. Removing XCS had already halved
     the restart there (16 to 8 us for bias_osc alone with four and four in the chain).
     Fix: four pfets and three lvt nfets in the chain and lvt nfets in the sink, 4.5 to
     44 nA, and XMS2 of twenty copies in place of sixteen.
120. **An nfet of 0.42/20 gives nan at ss.** The first chain's operating point failed at
     ss_cold and ss_hot with every node at nan. Fix: W = 0.55 um for every device of the
     chain and the sink, as for the reference's own 20 um pfets.
121. **signoff sim reads osc_edge_us as lacking its prefix.** The oscillator's first edge
     after PD rises, 0.003 to 0.004 us at tt, ff_cold and ff_hot, is a thousandth of the
     row's 5 us, and the row read "not measured" on the old start-up as well (stab at tt on
     c5f5248). Fix: stab lists the figure in as_printed.

Wall time of each bench at each corner in the CI run of commit 9a5e238 (`.ci/run` on a
clean clone, empty HOME, CI=true, 8 cores, benches side by side, read from the run
folders' file times). The whole run took 14 min 26 s and 81.9 CPU-minutes (user 79 min
50 s, sys 2 min 7 s): listral's rows 602 s and its faults 180 s (12 of 12 caught, the new
osc_startup_sink in 28 s). The benches that this work did not touch also ran faster than
in the run of 86ce09a (wake 755 s against 938 s), so part of the fall from 97.0
CPU-minutes is the machine's load and not the design; the two new benches add 225 s.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | sum |
|---|---|---|---|---|---|---|
| powerup, 10 us ramp | 84 s | 85 s | 92 s | 95 s | 94 s | 450 s |
| powerup, 1 us ramp | 81 s | 90 s | 90 s | 89 s | 93 s | 443 s |
| powerup_pdhigh | 133 s | 126 s | 133 s | 132 s | 122 s | 646 s |
| wake | 148 s | 153 s | 141 s | 160 s | 152 s | 755 s |
| wake_pdstart | 64 s | 63 s | 63 s | 69 s | 70 s | 329 s |
| stab | 55 s | 54 s | 54 s | 61 s | 57 s | 281 s |
| prbs | 37 s | 39 s | 44 s | 42 s | 37 s | 200 s |
| refresh | 45 s | 34 s | 35 s | 43 s | 40 s | 197 s |
| compress | 34 s | 34 s | 34 s | 36 s | 35 s | 172 s |
| osc_start | 33 s | 30 s | 29 s | 38 s | 33 s | 163 s |
| wake_short | 27 s | 28 s | 27 s | 26 s | 26 s | 133 s |
| ringdown | 26 s | 27 s | 25 s | 24 s | 23 s | 124 s |
| osc_dead | 11 s | 9 s | 11 s | 19 s | 13 s | 62 s |
| pdown | | | | | 36 s | 36 s |
| powerup_level | 6 s | 6 s | 7 s | 7 s | 5 s | 30 s |
| bias | 5 s | 6 s | 5 s | 7 s | 5 s | 29 s |
| pd_entry | 4 s | 5 s | 4 s | 6 s | 4 s | 24 s |
| model | 4 s | 3 s | 3 s | 6 s | 3 s | 19 s |
| noise, linecap, sparam, power | 1 to 5 s | | | | | |
| sparam and power, 30 samples at tt each | | | | | | 63 s |
| bias_mm, 30 samples at tt | | | | | | 76 s |
| flow (once) | 76 s | | | | | 76 s |
