# Listral design notes

Each design failure met, with its cause and fix, newest last. Figures name the run that
made them; "tt" means `signoff sim signoff/listral.toml BENCH --corner tt` unless a
plain-ngspice deck is named.

## Sizing

### Gain cell

M1 is 150/0.15 um in 50 fingers of 3 um. It gives gm = 52 mS at 9 mA (tt). With Rs =
14.4 ohm the effective transconductance is gm/(1 + gds/gm2 + (gm + gmbs + gds)*Rs) =
25.7 mS at 100 MHz, because body effect (gmbs about 8 mS) and gds (7 mS at a Vds of
0.4 V) degenerate as much as Rs does. The drain takes the 26 outer diffusion strips and the
source the 25 inner ones, so that the smaller junction sits on node s, where it acts as Cs.
With both-end gate contacts the poly gate resistance, which the model leaves out, stays
near 2 ohm.

M2 is twice as wide (300/0.15 um, 100 fingers). Its Vdsat of about 0.11 V keeps the
drain's saturation floor (v(x) + Vdsat2) near 0.65 V at tt and 0.58 V at ss_cold, so the
drain line may sag by 1 V below VDD at wake-up. Its drain takes the 50 inner strips.

Junction areas follow from nf fingers of width W/nf with every source or drain strip
0.29 um long: area = strips*(W/nf)*0.29 and perimeter = strips*2*(W/nf + 0.29) (permod = 1).

Rs is seven res_high_po segments in parallel, each w = 5.73 um (the kit's widest fixed
width, with the least head resistance per um) and l = 0.51 um (the least body that Magic's
rules allow, with the least plate capacitance on node s). One segment is 58.8 ohm of heads
plus about 43 ohm of body, and seven give 14.52 ohm at tt. The 9 mA over 40.1 um of width is 0.22 mA/um, inside the
model's 0.5 mA/um. The termination uses the same poly, so the gain follows a ratio of two
res_high_po values over corners.

Cs is a 2.8 x 2.8 um MIM (17.4 fF at tt, 20.7 fF with cap high). M1's source junction
(60 fF at tt, 67 to 69 fF at ss) already cancels most of the degeneration loss, so Cs is
the largest MIM that kept x = gm*Rs*Csrc/Cgs at most 0.7 at every corner on the schematic
with its wire-load estimates. Without them the schematic gives x = 0.49 at tt, 0.65 at
ss_cold, 0.54 at ss_hot, 0.42 at ff_cold and 0.38 at ff_hot (`python3 model/y11.py cell`);
the extraction gives 0.68 at tt, 0.87 at ss_cold and 0.56 at ff_hot (note 45).

The local vcas decap is two 25 x 25 um MIMs, 2.5 pF at tt: 0.6 ohm at 100 MHz, and small
enough that the four cells' 10 pF charge within the wake-up window.

### Line pads and coils

Each cell carries a 4.35 um MIM (40 fF) on g and an nfet of 9/0.5 um in three fingers
(38 fF of gate oxide) on d, so that the gate section (Cgs under degeneration and a MIM) and
the drain section (M2's drain junction and oxide) move together over the corners (note
28). The extracted section is 224 fF at tt. lsec is 670 pH, which puts the lines at 53 to
55 ohm, between the terminations' 42 and 59 ohm over the corners (note 50). The cut-off
1/(pi*sqrt(L*C)) is 25.4 GHz at ss_hot.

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

## Run time

Wall time of each bench at each corner in the CI run of commit 2a1c17d (`.ci/run`, 8
cores, benches running side by side, so each figure includes the load of the others; read
from the run folders' file times). The whole of listral's sign-off took 946 s for the rows
and 172 s for the faults, and CI 20 min 12 s.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| bias | 317 s | 314 s | 338 s | 342 s | 337 s |
| powerup_pdhigh | 262 s | 281 s | 268 s | 260 s | 258 s |
| powerup | 204 s | 235 s | 200 s | 237 s | 228 s |
| wake | 128 s | 132 s | 131 s | 123 s | 134 s |
| prbs | 116 s | 134 s | 133 s | 121 s | 121 s |
| pdown | 114 s | 107 s | 99 s | 97 s | 100 s |
| model | 7 s | 8 s | 8 s | 10 s | 9 s |
| flow (no corners) | 137 s | | | | |
| seq (no corners) | under 1 s | | | | |

In the CI run of 4476b9c, wake_pdstart, wake_short and ringdown took 30 to 40 s a corner,
noise, linecap, sparam and power a few seconds, and the mismatch runs 4 to 8 s a sample
(bias_mm and power) and 1 to 2 s (sparam). They were not timed again.
