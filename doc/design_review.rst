=======================
Listral design review
=======================

The plan was reviewed three times by readers who had no part in it: once before any
circuit existed (R1 to R10), once by a second reading of the plan and the specification
(cases S1 to S3), and once after the first cut had landed (R11 to R15). Each finding is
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
     - row line_match on the extraction; the crossing ss with cap low misses (listed); the line-capacitance table in the design notes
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
     - rows vgt_hold, wake_from_pd_start and wake_after_powerup; the hold bias misses 2 %
       at three crossings (listed)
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
     - row line_match on the extraction; the crossing ss with cap low misses (listed)
   * - R13
     - The x budget left about 3 fF for the drawn source node, and straps or a MIM over
       it could add 10 fF.
     - medium
     - The Rs heads abut M1's source strap, the vcas decap and every other plate stay off
       node s, and x is judged on the extraction.
     - row x_source of signoff/da_cell.toml at tt, ss_cold and ff_hot. The drawn node s
       adds 30 to 33 fF and x is 0.870 at ss_cold: unmet after three layout attempts,
       listed in signoff/pending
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
     - the bench-time table in the design notes; CI took 20 min 12 s on 8 cores
