* bias_mirror: replica of one da_cell scaled 1:25 sets vg (gate-line DC) and a diode
* stack sets vcas; power-down switches, a current-limited vcas pull-down, a fast-charge
* path onto vcas, and a sub-microampere hold bias on vg.
* iref (110 uA at tt from bias_ref) enters MN0. Currents at tt: MN1 branch 110 uA,
* replica 395 uA (1/25 of a cell's 9.4 mA), vcas stack 3 x iref: 0.78 mA in all.
* Off (PD high, ff_hot): 0.50 uA, of which the hold bias takes 0.44 uA.
* PD high: vbp to vdd (every pfet source off), vcas stack opened, vg switch opened
* (VGT keeps its charge, the hold bias keeps it near vg), vcas pulled down by MPD1-2, a
* current sink (1/30 of iref) whose gate voltage was sampled on Ch at the PD edge.
* fc high (PD low): a 5x copy of the vcas branch and stack drives vcas at the same
* current density, so vcas charges fast and to the same voltage; the vg switch stays open
* until fc falls, so VGT is never loaded by a bias that is still starting.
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
* ---- current mirrors
* MN0: iref diode, 20 fingers of 1/1, so that each MPD finger is an exact copy of one of them
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* MN1: 1:1 copy of iref into the pfet diode MP0
XMN1 vbp iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* MP0: pfet diode, unit finger 5/0.5; Vov about 0.2 V keeps MP1, MP2 saturated at 1.71 V
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* MP1: 3.6 x MP0 (395 uA at tt) into the replica: 1/25 of a cell
XMP1 vgi vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=90 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
* MP2: 3 x MP0 (330 uA at tt) into the vcas stack
XMP2 vcas vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64
* MPU: PD pulls vbp to vdd: every pfet source off
XMPU vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- replica of one cell, 1:25 (cell: M1 150/0.15 nf 50, M2 300/0.15 nf 100, Rs 14.46 ohm)
* M1R: 6/0.15 as 2 fingers of 3 um, the cell's finger width
XM1R xr vgi sr vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* M2R: cascode, 12/0.15 as 4 fingers of 3 um; gate on vcas itself, so M1R sees the cells' Vds
XM2R vgi vcas xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* RSR: 25 x Rs = 361.5 ohm: one res_high_po of the cell's length 0.5 um; w = 1.54 um gives
* head 204 + body 158 ohm (head share 56 %, the cell's 58 %)
XRSR sr vss vss sky130_fd_pr__res_high_po w=1.54 l=0.5
* vg switch: transmission gate, closed when PD and fc are low; 2/0.5 and 4/0.5: its load is
* leakage only, L = 0.5 um keeps its off leakage into VGT low
XMTN vg vge vgi vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP vg vgeb vgi vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- vcas: two stacked lvt nfet diodes, 36/0.5 each (about 0.72 V each): vcas 1.45 V at tt
XMD1 vcas vcas m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMD2 m1 m1 m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
* MSW: stack switch, opens at PD; wide enough for a few mV
XMSW m2 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* CV: 5 pF MIM on vcas, added to the cells' local decaps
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
* ---- hold bias on vg: always on, 0.35 uA at tt (0.44 uA ff_hot); about 1.15 V at tt
* MHP1..3: pfet source, three 0.42/10 in series (the 0.42/20 bin fails the ss model check)
XMHP1 h0 vss vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP2 h1 vss h0 vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP3 vg vss h1 vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MHN1..3: nfet diode stack, 0.6/20 each (L = 60 um in all) sets vg_hold; output about 1 Mohm
XMHN1 vg vg h2 vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMHN2 h2 vg h3 vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMHN3 h3 vg vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends bias_mirror
