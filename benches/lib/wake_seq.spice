* wake_seq_a: the wake_seq RTL (rtl/wake_seq.sv) in Icarus Verilog under d_cosim, with
* analog ports: clk rst_n pd fc vdd vss. Input thresholds at vdd/2; every delay is set
* (10 ps input bridges and gate, 10 ps in the model, 50 ps output edges).
* Needs .param vdd (signoff prepends it).
* Build: iverilog -g2012 -o build/rtl/wake_seq.vvp rtl/wake_seq.sv
* ngspice lower-cases the strings of a .model line, so the compiled file is named relative
* to the run folder, and the deck copies it there before its first analysis:
*   .control
*   shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
* A bench power-on reset is ANDed into rst_n: low until 25 ns, so fc is low at the
* operating point (fc = rst_n & ...) and the clock edges inside it set the state (the
* bench clock must run from the start); after it, fc only follows a fall of pd.
.subckt wake_seq_a clk rst_n pd fc vdd vss
Vpor por vss pwl(0 0 25n 0 25.05n {vdd})
Abin [%vd(clk vss) %vd(rst_n vss) %vd(por vss) %vd(pd vss)] [dclk drst dpor dpd] wake_adc
.model wake_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Apor [drst dpor] drst_n wake_and
.model wake_and d_and(rise_delay=10p fall_delay=10p)
* inputs clk, rst_n, pd and output fc, in the module's port order
Aseq [dclk drst_n dpd] [dfc] wake_vlog
.model wake_vlog d_cosim simulation="ivlng" delay=10p sim_args=["wake_seq.vvp"]
Aout [dfc] [fcv] wake_dac
.model wake_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* the bridge output is referred to ground: put it on vss
Efc fc vss fcv 0 1
.ends wake_seq_a
