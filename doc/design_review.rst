=======================
Listral design review
=======================

The plan was reviewed four times by readers who had no part in it: once before any
circuit existed (R1 to R10), once by a second reading of the plan and the specification
(cases S1 to S3), once after the first cut had landed (R11 to R15), and once after the
specification was built, on the landed netlists and the plan of the next phase (R16 to
R28), and once more on the re-centred landing and the plan that answered it (R29 to R41).
Each finding is
a failing case worked through the plan. The table keeps the case, its severity, what the
design does about it and the test or run that covers it. Rows named in the last column
are in signoff/listral.toml or the locked limits and run at every corner unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Every capacitance on M1's source node acts as Cs. With the first plan's gm*Rs of
       2.4, M1's source junction alone gave x = gm*Rs*Csrc/Cgs near 1 at the slow
       corner, Re(Zin) went negative and the cell could oscillate.
     - high
     - gm*Rs near 0.76, Cs sized so that x stays at most 0.7 at every corner with the
       junction, the plates and the wiring counted; ad, as, pd, ps given for every
       device.
     - rows stability and ringdown_decay; row x_source of signoff/da_cell.toml on the
       extracted cell (unmet at ss_cold, listed in signoff/pending)
   * - R2
     - The wake and pdown benches started with PD high, so the DC solve left VGT near
       0 V and the wake-up measured the recharge of Cac_in, which the product never does.
     - high
     - Every wake and pdown bench starts from the on operating point, except
       wake_pdstart and powerup_pdhigh, which test that start on purpose.
     - benches/wake.sp, benches/pdown.sp; the wake measurement refuses a PD phase whose
       tone is not under 10 %
   * - R3
     - At PD rise the cells' current fell in nanoseconds and Lch*dI/dt drove the drain
       line to about 2.8 V on 1.8 V devices.
     - high
     - The vcas pull-down bounds the steepest fall of the cells' total current at
       32 mA/us at every corner.
     - rows pd_entry_slope, pd_entry_kick and wake_drain_max
   * - R4
     - Lch, Cac_out and the VDT decap form a series RLC, and with 3 uH and 1 nF the drain
       sagged under the cascode's saturation at ss_cold.
     - medium
     - Lch at its low-end bound of 1.5 uH, 10 nF on VDT and Cac_out, sized from the step
       response.
     - row wake_150ns at every corner; the wake plot shows the drain-line sag
   * - R5
     - A cell with negative input resistance can ring with the line coils above cut-off
       where the ports do not see it, and mu on a coarse grid steps over narrow dips.
     - high
     - A ring-down transient after current kicks into G2 and D3, and mu at 200 points a
       decade above 5 GHz.
     - rows ringdown_decay and stability
   * - R6
     - The wake measurement could pass on nothing (PD never turning the cells off), take
       its reference inside a slow tail, or read the choke's baseline slope as tone.
     - medium
     - A fit of offset, slope, sine and cosine for each cycle; the reference from before
       PD rises, the end of the run agreeing within 1 %; any measure that does not
       trigger is an error.
     - tests/test_wake_measure.py on the synthetic waveforms of tests/cases/
   * - R7
     - A literal bit compare ignored the inversion and the delay of the amplifier.
     - medium
     - The output is compared with the inverted input, aligned by cross-correlation on
       the first PRBS7 cycle; the last 254 bits are all compared.
     - row prbs_2g5
   * - R8
     - A choke modelled as a Q = 10 line coil has 1.9 kohm in series and feeds the drain
       line under 1 mA.
     - high
     - The choke has its own model: 1.5 uH, 1 ohm, 2 kohm of parallel loss, 50 fF.
     - rows power and s21_100m
   * - R9
     - The cell capacitance budgets could not be reached in the kit, and a pad on the
       drain line made the mismatch worse.
     - medium
     - The same capacitance per section on both lines, with pads inside da_cell (see R12).
     - row line_match on the extraction; the line-capacitance table in the design notes
   * - R10
     - The power-down split did not add up, and the fast-charge switches were not
       counted.
     - low
     - Cells 3 uA, bias_ref 0.5 uA, bias_mirror 1 uA with its switches, 0.5 uA of margin.
     - rows pd_current (ff_hot) and bias_pd_current
   * - S1
     - The gate line was held only by stored charge. A long gap, or a power-up with PD
       high, left VGT far from vg, and the wake-up took microseconds.
     - high
     - A hold bias keeps VGT near vg through any gap, and the power-up init window
       (R11) charges it after reset whatever PD says.
     - rows vgt_hold, wake_from_pd_start and wake_after_powerup; vgt_hold (now 1 %)
       misses at ss_cold and ff_hot (R25, listed)
   * - S2
     - ngspice puts the noise source at the circuit temperature, so at 85 C the noise
       figure read about 0.8 dB low.
     - medium
     - The source resistor is altered to 290 K, and a replica of it is checked against
       4*k*290*50 in the same run.
     - rows noise_source_290k and poly_thermal_noise
   * - S3
     - A 300 ns fall of 36 mA through 1.5 uH kicks the drain to about 2.07 V at 1.89 V.
     - high
     - The budget is the slope of the fall, not its duration (R3).
     - row pd_entry_kick on the tone-free pdown bench
   * - R11
     - At power-up VGT and Cac_in (20 nF) charge through the replica alone, 86 us of slew
       at ss_cold, or through the hold bias in tens of milliseconds with PD high, so a
       wake-up 1 ms after power-up took about 60 us.
     - high
     - After reset, wake_seq holds an init window in which the bias runs and the vg path
       is closed whatever PD says.
     - rows startup and wake_after_powerup (benches powerup and powerup_pdhigh)
   * - R12
     - The two line sections move in opposite directions over the corners, so no pad on
       the gate line alone keeps them within 5 %.
     - medium
     - MIM pads on both lines inside da_cell, sized from all five corners.
     - row line_match on the extraction; linecap at the crossing ss, 1.71 V, -40 C with
       res and cap low, outside CI (3.55 % with the re-centred cell)
   * - R13
     - The x budget left about 3 fF for the drawn source node, and straps or a MIM over
       it could add 10 fF.
     - medium
     - The Rs heads abut M1's source strap, the vcas decap and every other plate stay off
       node s, and x is judged on the extraction.
     - row x_source of signoff/da_cell.toml at tt, ss_cold and ff_hot, met with the
       re-centred cell (R16)
   * - R14
     - The model takes its cell from the same netlist as the transistors, so a cell
       fault moves both sides of model_s21_2g alike and cannot fail it.
     - medium
     - The da_cell fault is aimed at a project row on the model's own gain.
     - row model_gain (model.s21_2g_db, 5 to 11 dB) and the fault da_cell_m1_fingers,
       which fails it
   * - R15
     - Longer holds and a flat extraction could push the sign-off past its time.
     - medium
     - The wake benches gate the tone off where no figure reads it, and each bench's
       time per corner is recorded.
     - the bench-time table in the design notes; CI took 20 min 12 s on 8 cores before
       the re-centred design and about an hour after it (listed in signoff/pending)
   * - R16
     - x = gm*Rs*Csrc/Cgs reached 0.870 at ss_cold on the extraction, because at gm*Rs
       0.76 the junction and wiring on node s left Cs no room, and its row biased the cell
       at a fixed 9 mA.
     - high
     - M1 of 198/0.15 um at 3.77 mA in moderate inversion (gm/Id 11 S/A), gm*Rs 0.42, Cs
       37 % of Csrc; x judged at each corner's own vg and vcas from the bias blocks.
     - row x_source of signoff/da_cell.toml at tt, ss_cold and ff_hot
   * - R17
     - No loop of the bias blocks had its stability shown, and the reference's start-up
       was shown from one ramp only.
     - high
     - A stab bench breaks each loop by double injection and prints its phase margin,
       steps the mirror-ready path, and starts the reference from a 1 us and a 1 ms ramp
       and the hold bias at a PD edge.
     - locked row bias_loop_stability; rows mirror_ready_ringing, mirror_ready_overshoot,
       ref_startup_fast, ref_startup_slow and hold_startup
   * - R18
     - The reference's noise reached the four cascodes through vcas, 19.5 dB of NF at
       10 MHz at tt.
     - medium
     - A 20 kohm filter between the vcas stacks and vcas, bypassed in power-down and
       during fc.
     - row nf_band (30 MHz to 3 GHz, at most 9 dB); NF at 10 MHz printed by the noise
       bench
   * - R19
     - The constant-gm reference spread the cells' current 2.3x over the corners and
       bought 6.6 % of gm with it.
     - medium
     - Rb of n+ diffusion with a poly tail: 1.57x.
     - rows power_budget (40 mW at tt) and power_corners (60 mW at every corner)
   * - R20
     - When the fast-charge stack let go, vcas dipped 46 mV and the wake-up took 84 ns
       at ff_hot.
     - medium
     - Both stacks sit behind the vcas filter, whose bypass opens one gate delay before
       the fast charge lets go.
     - rows wake_150ns, vcas_settle and vcas_release_mm; wake at the crossing ff, 1.71 V,
       85 C outside CI
   * - R21
     - Ideal PD sources and B-sources stood between the sequencer and bias_mirror, the
       bias schematics had no wire loads, and the S-parameter sweep stopped at 19.95 GHz.
     - medium
     - Every logic pin is driven through the kit's buf_2, except the sequencer's clock
       in the two power-up benches (listed); wire loads on every bias net; 20 GHz in the
       sweep.
     - the benches; `* wire load` in cells/bias_ref.spice and cells/bias_mirror.spice;
       row stability (mu_20g printed)
   * - R22
     - The power-down current left out the sequencer and its clock.
     - low
     - The sequencer's leakage is added from the kit's Liberty at the corner, and the
       datasheet asks that the clock stop during PD.
     - locked row pd_current (pdown.idd_ua with seq_leak_ua in it)
   * - R23
     - Three bias resistors had widths that the kit does not make.
     - low
     - Every res_high_po at a kit width; the replica uses the cell's own Rs segment.
     - row cells_current_mm and the fault bias_rsr_length
   * - R24
     - A standby entry through a half-on source switch gives the cells negative input
       resistance.
     - high
     - Belongs to the standby mode, which is not built yet.
     - not covered yet (standby work)
   * - R25
     - A 2 % hold error moves the re-centred cell's tone about 4 %, and no bench judged a
       long gap against an earlier on-state amplitude.
     - medium
     - The hold bias is a weak-inversion beta multiplier into a stack of short nfets that
       runs only in power-down; wake_pdstart is judged against an on-state copy of the
       amplifier in the same run. The hold misses 1 % at ss_cold and ff_hot after three
       recorded attempts, and the wake-up still meets 150 ns.
     - rows vgt_hold (1 %, listed in signoff/pending) and wake_from_pd_start
   * - R26
     - At the earlier vcas the re-centred cell would turn off 1.5 us later, past t_pd_min
       at ss_hot.
     - medium
     - vcas 1.20 V at tt, with 0.185 V of margin at the worst corner; the sink's sampling
       resistor halved.
     - row wake_150ns at ss_hot with t_pd_min of 5 us; row pd_entry_slope
   * - R27
     - An SB fall inside a PD wake-up waits for that wake-up.
     - low
     - Belongs to the standby mode, which is not built yet.
     - not covered yet (standby work)
   * - R28
     - The drain pad's gate oxide carried the drain line against vss, 2.0 V at ff_cold in
       the prbs bench.
     - medium
     - The drain pad is a pfet in accumulation with its well, source and drain on vcas,
       so its oxide carries the drain line against vcas.
     - rows drain_oxide_prbs and drain_oxide_compress (vd_vcas_max_v at most 1.95 V)
   * - R29
     - After a long power-down VGT sits where the hold bias left it, and the vg switch
       barely conducts at ss_cold: the tone stayed 4.54 % above its on-state amplitude
       6 us after PD fell (review run of wake_pdstart stretched at ss_cold), 3.3 % low at
       ff_hot.
     - high
     - One replica sets vg in every mode and refreshes VGT during power-down: every
       11264 cycles of an on-chip oscillator a window of six cycles runs the reference and
       the replica and closes a strong lvt switch onto VGT for four.
     - rows vgt_hold (VGT within 0.3 % of the part's own vg at the end of a window from a
       start 2 % off), tone_long_pd (the tone within 2 % of the on state after a wake
       from VGT 0.3 % low), refresh_droop, refresh_period; crossings outside CI (design
       notes, One replica and the refresh)
   * - R30
     - The sign-off took 75 minutes and 312 CPU-minutes on 8 cores, more than a 2-core
       CI machine runs in its 120 minutes.
     - high
     - Benches cut on time points and devices: the clock only where the sequencer reads
       it, DC states from an operating point and a short transient, the tone only where a
       figure reads it, KLU where it saves time; faults on short benches; the init window
       cut to 1024 clocks.
     - the CI run of 9bec5b2: 79.0 CPU-minutes, 13 min 22 s on 8 cores, faults
       105 s, every row, corner, sample and fault run (design notes, Run time within the
       budget)
   * - R31
     - The replica's 0.88 mS cannot correct VGT in the 80 ns fast-charge window through
       any switch (10 nF / 0.88 mS is 11 us).
     - high
     - That way is dropped. VGT is corrected during power-down instead, and in operation
       the strong path closes about 0.5 to 1 us after PD falls, once vgi has settled.
     - rows vgt_hold and tone_long_pd; wake_150ns judges PD falls at the start, in the
       middle and at the end of a refresh window
   * - R32
     - A hold reference of its own cannot follow each part's own vg under mismatch (about
       6.3 mV sigma, 2 % of tone).
     - high
     - VGT after a long power-down comes from the part's own replica; the mismatch run
       judges each sample against its own on-state vg.
     - rows vgt_hold_mm and powerup_vgt_mm (30 samples at tt, operating points of the
       window and the init window against each sample's on-state vg)
   * - R33
     - The bench decaps have no insulation resistance, so no bench sees VGT drift over a
       gap that the specification does not bound (about 90 mV/s at ff_hot).
     - high
     - The bench's coupling and termination decaps get 10 Gohm at 25 C and 1 Gohm at
       85 C; VGT is refreshed during power-down.
     - benches/lib/passives.spice (the insulation in every bench); rows refresh_droop
       (at most 0.3 % over a period at ff_hot) and refresh_period (at most 30 ms)
   * - R34
     - Standby entry starves the replica through vcas while the vg switch is closed, and
       each entry walks VGT by 0.8 to 1.4 % of tone at ss_cold.
     - high
     - The replica gets a cascode bias of its own, and the vg switch opens from any entry
       until vgi has settled.
     - the replica's own cascode bias is built (vcasr, used in every mode); the standby
       entry and its ten SB cycles are standby work, not built yet
   * - R35
     - With every lever first named at full effect about 177 CPU-minutes remained.
     - high
     - The power-up made shorter (1024 clocks with a slew path, t_startup 15 us) and the
       bias bench cut from 26 us with two full copies to 6.4 us; each lever's saving is
       tabled in the design notes.
     - the CI run of 9bec5b2: 79.0 CPU-minutes, 13 min 22 s on 8 cores, faults
       105 s, every row, corner, sample and fault run (design notes, Run time within the
       budget)
   * - R36
     - Today's vg switch moves VGT by under 2.3 uS at ss_cold, a time constant above
       8.8 ms on 20 nF, so a refresh through it corrects almost nothing.
     - high
     - The replica reaches VGT through a strong lvt pfet path held off between windows;
       the refresh bench starts 2 % off.
     - row vgt_hold; the fault refresh_strong_path (rs kept from the strong path's
       control) fails it at every corner; the window's loop in the stab bench
   * - R37
     - Starting the replica in power-down through vbp starts MP2, and vcas escapes.
     - high
     - The replica gets a feed and a cascode of its own; vbp is held at vdd through a
       window.
     - rows refresh_vcas (vcas at most 0.1 V) and refresh_cells (at most 29 uA through
       the choke) in a window late in a long power-down
   * - R38
     - A 5 us init window charges VGT but leaves Cac_in 52 mV short from a 1 us supply
       ramp, so the gates start every burst about 2.8 % low at ss_cold; powerup judged VGT
       against its own final value and could not see it.
     - high
     - A slew path of 3.6 mA at ss_cold adds current while VGT is more than about 2 %
       under the level, and the power-up replica, thirty times the replica, settles VGT and
       Cac_in through an init switch three times as wide within the 1024-clock window.
       powerup runs from the 10 us and the 1 us ramp and judges VGT and rfin against the
       main replica's vgi.
     - rows powerup_vgt, powerup_rfin, powerup_fast_vgt and powerup_fast_rfin (at
       most 1 %), startup, wake_after_powerup; the slew path's loop in the stab bench
       (row bias_loop_stability)
   * - R39
     - Cutting only the init window leaves about 130 CPU-minutes before the refresh and
       standby benches, and the buffered bench clock makes the power-up benches longer.
     - high
     - The bench clock is a kit buffer again and runs only through reset, the init window
       and the wake-ups. The budget is 150 CPU-minutes with the faults within 10 minutes,
       and every saving was measured before it was counted.
     - the CI run of 9bec5b2: 79.0 CPU-minutes, 13 min 22 s on 8 cores, faults
       105 s, every row, corner, sample and fault run (design notes, Run time within the
       budget)
   * - R40
     - A sleep clock from the host leaves VGT unheld when it stops, or a window open.
     - medium
     - The refresh is timed by an oscillator in bias_mirror, and wake_seq counts its
       cycles; a window ends on that count whatever the host's clock does, and at once
       when PD falls.
     - rows seq_release (the testbench checks the windows), osc_startup, refresh_period;
       the fault wake_seq_refresh_count; the oscillator at the corners and crossings
       outside CI (`make osc`)
   * - R41
     - The power-up replica is a second reference: vg during init differs from the main
       replica's by 5.14 mV sigma, at worst 14.3 mV (4.7 % of tone), over 30 samples.
     - medium
     - One replica defines vg in every mode; any other path only adds slew current.
     - rows powerup_slew_off (the slew path carries nothing at the replica's level),
       powerup_vgt_mm and vgt_hold_mm
   * - R42
     - After a slow supply ramp the oscillator's reference stayed dead, so no refresh
       window opened.
     - high
     - The start-up compares the reference's current with a supply-biased sink.
     - rows osc_supply_start, osc_dead_start; fault osc_startup_sink
