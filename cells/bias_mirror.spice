.subckt bias_mirror vdd vss pd fc iref vg vcas
* ---- logic (minimum-size CMOS: pdb, fcb, fce = !pd & fc, vge = !pd & !fc)
XMI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3 fcb fc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4 fcb fc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(pd, fcb) = fce: series pfets twice as wide
XMO1 o1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2 fce fcb o1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3 fce pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 fce fcb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5 fceb fce vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6 fceb fce vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR(pd, fc) = vge
XMO5 o2 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO6 vge fc o2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO7 vge pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO8 vge fc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7 vgeb vge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI8 vgeb vge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* current mirrors
* 20 fingers of 1/1, so that each mpd finger copies one of them
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* 1:1 copy of iref into mp0
XMN1 vbp iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* vov about 0.2 V keeps mp1 and mp2 saturated at 1.71 V
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* 3.6 x mp0, 395 uA at tt: 1/25 of a cell
XMP1 vgi vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=90 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* 3 x mp0, 330 uA at tt into the vcas stack
XMP2 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
* minimum size: it only holds vbp at vdd in power-down
XMPU vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell replica, 1:25
* two fingers of 3 um, the cell's finger width
XM1R xr vgi sr vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* four fingers of 3 um; its gate on vcas gives m1r the cells' vds
XM2R vgi vcas xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* 25 x rs = 361.5 ohm from four units of the cell's length, each with a 56 % head share
* against the cell's 58 %; four units halve the heads' mismatch
XRSR1 sr sra vss sky130_fd_pr__res_high_po w=1.54 l=0.5
XRSR2 sra vss vss sky130_fd_pr__res_high_po w=1.54 l=0.5
XRSR3 sr srb vss sky130_fd_pr__res_high_po w=1.54 l=0.5
XRSR4 srb vss vss sky130_fd_pr__res_high_po w=1.54 l=0.5

* vg switch: transmission gate, closed when PD and fc are low; 2/0.5 and 4/0.5: its load is
* leakage only, L = 0.5 um keeps its off leakage into VGT low
XMTN vg vge vgi vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP vg vgeb vgi vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcas stack
* lvt diodes of 36/0.5, about 0.72 V each: vcas 1.45 V at tt
XMD1 vcas vcas m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMD2 m1 m1 m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* opens the stack in power-down; wide enough to drop only a few mV
XMSW m2 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 5 pF beside the cells' local decaps
XCV vcas vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* ---- fast charge (fc): MP3 = 5 x MP2 (1.4 mA) into a 5 x stack on vcas: same current density,
* so the same voltage at a fifth of the impedance; 1.4 mA charges the 17 pF of vcas in 20 ns
XMP3 vcas vbpf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=375 nf=75 ad=55.1 as=55.1 pd=402 ps=402
* MTFN, MTFP: gate switch of MP3 onto vbp while fce; MUF holds MP3 off otherwise
XMTFN vbpf fce vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFP vbpf fceb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUF vbpf fce vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MDF1, MDF2: 5 x MD1, MD2; MSWF: 5 x MSW, closed while fce
XMDF1 vcas vcas f1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=180 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.4
XMDF2 f1 f1 f2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=180 nf=20 ad=26.1 as=28.71 pd=185.8 ps=204.4
XMSWF f2 fce vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* ---- PD vcas pull-down: MPD1-3 in series, each 2/1 (two fingers' worth of MN0's 1/1: 1/30 of
* iref, 3.6 uA at tt); their gate keeps the on-state voltage of MN0 on Ch (MSS opens at PD), so
* the pull-down is a current limit on the 17 pF of vcas. Sized between two bounds: fast enough
* that the tone is under 10 % of its on amplitude 1.8 us after PD rises (the wake bench's
* power-down window; 3.6 % at tt), slow enough that the PD-entry kick Lch*dI/dt keeps the drain
* under 1.95 V (steepest fall 28.9 mA/us at tt, 48.3 at ff_hot, 54.1 at ff_cold in the bias
* bench; the pdown bench's drain peaks 1.829 V at tt, 1.940 V at ff_hot, 1.955 V at ff_cold,
* over by 5 mV there). The first cut, 1/60, left 23.5 % of the tone at tt. The ss corners
* still fall too slowly for the window, and ff_cold kicks too high (see signoff/pending).
* MSS: minimum sampling switch (least charge injection into Ch); Ch: 0.5 pF MIM holds the
* gate for the whole fall (pA leakage)
XMSS vnh pdb iref vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH vnh vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XMPD1 pdn vnh pdm vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pdm vnh pdq vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3 pdq vnh vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MPS: connects the sink to vcas while PD is high
XMPS vcas pd pdn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MWK, MWK2: weak DC pull-down (two 0.42/10 in series, under 1 uA at 1.45 V) so vcas is at 0
* after a power-up with PD high, when Ch holds nothing
XMWK vcas pd wk vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK2 wk pd vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold bias on vg
* a degenerated pfet source into a long lvt diode stands in for the replica in power-down.
* it meets vg within 1.4 % at the five corners because the corners raise the supply with
* the process, and it follows the supply at 0.5 V/V against vg's 0.13 V/V.
* 1 Mohm in 3077 squares, so that the source's current spreads over the corners as the
* stack needs (0.33 uA at tt, 0.43 uA at ff_hot)
XRH vdd hd vss sky130_fd_pr__res_high_po w=0.35 l=1077
* long enough that rh sets the current
XMHP vg vss hd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one diode of 0.42/70 in seven units: L = 10 um has a model bin at every corner
XMHN1 vg vg h1 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN2 h1 vg h2 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN3 h2 vg h3 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN4 h3 vg h4 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN5 h4 vg h5 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN6 h5 vg h6 vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN7 h6 vg vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias_mirror
