# Listral design notes

Each design failure met, with its cause and fix, newest last. Figures name the run that
made them; "tt" means `signoff sim signoff/listral.toml BENCH --corner tt` unless a
plain-ngspice deck is named.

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
