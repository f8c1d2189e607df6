* Logic pins in a steady state, each from a kit buffer: pd from a bench driver on the bench's
* own rail vio, fc, init, rw and rs from the idle sequencer's output cells on the macro's supply.
.subckt logic_idle pd fc init rw rs vdd vio vss
Xpd vss vss vss vio vio pd sky130_fd_sc_hd__buf_2
Xfc vss vss vss vdd vdd fc sky130_fd_sc_hd__buf_2
Xinit vss vss vss vdd vdd init sky130_fd_sc_hd__buf_2
Xrw vss vss vss vdd vdd rw sky130_fd_sc_hd__buf_2
Xrs vss vss vss vdd vdd rs sky130_fd_sc_hd__buf_2
.ends logic_idle
