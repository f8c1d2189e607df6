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
width, with the least head resistance per um) and l = 0.5 um (the kit's least length, with
the least plate capacitance on node s). One segment is 58.8 ohm of heads plus 42.4 ohm of
body, and seven give 14.46 ohm. The 9 mA over 40.1 um of width is 0.22 mA/um, inside the
model's 0.5 mA/um. The termination uses the same poly, so the gain follows a ratio of two
res_high_po values over corners.

Cs is a 2.8 x 2.8 um MIM (17.4 fF at tt, 20.7 fF with cap high). M1's source junction
(60 fF at tt, 67 to 69 fF at ss) already cancels most of the degeneration loss, so Cs is
the largest MIM that keeps x = gm*Rs*Csrc/Cgs at most 0.7 at every corner: x = 0.52 at
tt, 0.68 at ss_cold, 0.57 at ss_hot, 0.45 at ff_cold and 0.41 at ff_hot on the schematic
(`python3 model/y11.py cell`).

The local vcas decap is two 25 x 25 um MIMs, 2.5 pF at tt: 0.6 ohm at 100 MHz, and small
enough that the four cells' 10 pF charge within the wake-up window.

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
    cells' current), which is the corners issue's work.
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

## Line capacitance per corner (design review R9)

One cell at its operating point from the real bias, Im(Y)/w at 1 GHz, the gate side with
da_core's 1.45 x 1.45 um pad (`signoff sim signoff/listral.toml linecap --corner C`,
2026-12-20):

| corner | gate section (fF) | drain section (fF) | mismatch |
|---|---|---|---|
| tt | 166.2 | 164.7 | 0.88 % |
| ss_cold | 163.7 | 171.2 | 4.41 % |
| ss_hot | 166.5 | 173.1 | 3.79 % |
| ff_cold | 167.1 | 154.8 | 7.94 % |
| ff_hot | 171.1 | 157.7 | 8.51 % |

24. **The line sections part by 8 % at the fast corners** (row line_match, 5 %). The drain
    section follows M2's drain junction, which the kit's cap corner moves by about +-5 %,
    while the gate section (Cgs under degeneration, the pad) moves less and the other way.
    No fixed pad serves every corner: without the pad, ff_cold would read about 4.6 % and
    ss_cold about 7.4 %. Open (listed): the corners issue may trade pad and M2's drain
    geometry. The delay error it makes is small, about 2 degrees at 4 GHz at the far cell.
25. **The power-down hold bias misses vg by 5 % at ff_cold and ss_hot** (bias bench, CI run of
    2026-12-20; 0.37 % at tt). Cause: the hold bias is three long pfets into three long nfet
    diodes, a stack whose voltage follows thresholds and temperature differently from the
    replica that sets vg. Open (listed): a hold bias that copies the replica at a tiny
    current is the corners issue's work. wake_pdstart, the bench that starts with PD high,
    still settles within 56 ns at every corner.
26. **The pdown bench printed the cells' share with the wrong sign** (icells_ua, a figure no
    row judges): Vch's branch current is positive when drawn from vdd into the choke. Fix:
    the sign; at ff_hot the cells draw 0.061 uA of the 0.595 uA in power-down.
