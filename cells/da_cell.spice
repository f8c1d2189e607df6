.subckt da_cell g d vcas vss

* input device: 52 mS at 9 mA for gm*Rs 0.76, minimum length for fT, 3 um fingers
* so that each both-end contacted gate stays near 2 ohm; the source takes the 25
* inner strips (of 0.29 um) because its junction counts as Cs
XM1 x g s vss sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=50 ad=22.62 as=21.75 pd=171.08 ps=164.5

* cascode: twice M1's width keeps the drain floor near 0.65 V for the wake-up sag; the
* drain takes the 50 inner strips for less output capacitance
XM2 d vcas x vss sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=100 ad=43.5 as=44.37 pd=329 ps=335.56

* Rs of 14.5 ohm in seven widest-width segments, the same poly as da_term so that the gain
* follows a resistor ratio; 0.51 um is the shortest body that Magic's rules allow
XR0 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR1 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR2 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR3 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR4 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR5 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XR6 s vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* Cs, found by this name in model/y11.py: the largest MIM that kept x = gm*Rs*Csrc/Cgs
* under 0.7 at every corner on the schematic with its wire-load estimates
XCS s vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8

* vcas decap: 2.5 pF is a local AC ground for M2 and still charges in the wake-up window
XCD0 vcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCD1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* line pads: the mim on g follows the cap corner as m2's drain junction does, and the
* oxide capacitor on d follows tox as cgs does, so the two sections move together
* 40 fF: gate section equal to the drain section at tt
XPG g vss sky130_fd_pr__cap_mim_m3_1 w=4.35 l=4.35
* 38 fF in three 3 um fingers; l = 0.5 um keeps its channel resistance about 13 ohm
XPD vss d vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=9 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

.ends da_cell
