* wake_seq (rtl/wake_seq.sv) in Icarus under d_cosim, with analog ports
* Build: make rtl, which writes build/rtl/wake_seq.vvp; the refresh and pdown decks compile
* their own with a short refresh period
* ngspice lower-cases the strings of a .model line, so a deck copies the compiled file into
* its run folder before its first analysis and the model names it relatively:
*   shell cp $ROOT/build/rtl/wake_seq.vvp wake_seq.vvp
* Icarus misses a reset edge at t = 0, so a power-on reset of 25 ns is ANDed into rst_n and
* the bench clock must run from the start.
* fc, init, rw and rs leave through the kit's buf_2 (sky130_fd_sc_hd, included by
* signoff/listral.toml after the device models).
.subckt wake_seq_a clk rst_n pd osc fc init rw rs vdd vss
Vpor por vss pwl(0 0 25n 0 25.05n {vdd})

* input thresholds at vdd/2, every delay set
Abin [%vd(clk vss) %vd(rst_n vss) %vd(por vss) %vd(pd vss) %vd(osc vss)] [dclk drst dpor dpd dosc] wake_adc
.model wake_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Apor [drst dpor] drst_n wake_and
.model wake_and d_and(rise_delay=10p fall_delay=10p)

* ports in the module's order
Aseq [dclk drst_n dpd dosc] [dfc dinit drw drs] wake_vlog
.model wake_vlog d_cosim simulation="ivlng" delay=10p sim_args=["wake_seq.vvp"]
Aout [dfc dinit drw drs] [fcv initv rwv rsv] wake_dac
.model wake_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* output cells on the macro's supply, so the outputs follow it as it ramps
Xbfc fcv vss vss vdd vdd fc sky130_fd_sc_hd__buf_2
Xbinit initv vss vss vdd vdd init sky130_fd_sc_hd__buf_2
Xbrw rwv vss vss vdd vdd rw sky130_fd_sc_hd__buf_2
Xbrs rsv vss vss vdd vdd rs sky130_fd_sc_hd__buf_2
.ends wake_seq_a
