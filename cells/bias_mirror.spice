.subckt bias_mirror vdd vss pd fc init iref vg vcas

* logic, minimum-size gates
XMI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3 fcb fc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4 fcb fc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI9 initb init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI10 initb init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fce = nor(pd, fcb), series pfets twice as wide
XMO1 o1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO2 fce fcb o1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO3 fce pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 fce fcb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5 fceb fce vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6 fceb fce vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vge = nor(pd, fc)
XMO5 o2 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO6 vge fc o2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO7 vge pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO8 vge fc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI7 vgeb vge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI8 vgeb vge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror ready
* The vcas stacks close only once the mirror carries current again, because after a short
* PD pulse vcas is still high and a stack closed on a starting mirror kicks the drain line.
* rdy rises near half of the mirror's current
XMPR rdy vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-down
XMNR1 rdy vdd r1 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR2 r1 vdd r2 vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR3 r2 vdd vss vss sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI11 rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI12 rdyb rdy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stk = nor(pd, rdyb)
XMO15 o5 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO16 stk rdyb o5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO17 stk pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO18 stk rdyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fcs = nor(fceb, rdyb); MP3's gate takes fcd and not rdy, since connecting it pulls vbp up
XMO11 o4 fceb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO12 fcs rdyb o4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO13 fcs fceb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO14 fcs rdyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI15 fcd fceb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI16 fcd fceb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI17 fcdb fcd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI18 fcdb fcd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current mirrors
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XMN1 vbp iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* replica feed, 1.2 x MP0
XMP1 vgi vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.22 pd=32.9 ps=39.48
* vcas stack feed, 2.4 x MP0
XMP2 vcs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=64.58 ps=75.32
XMPU vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell replica, 1:33
* M1R has two of the cell's 3 um fingers and M2R three; RSR is 3 1/3 of the cell's Rs
* segments, 339 ohm against 33 x 10.16 ohm
XM1R xr vgi sr vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2R vgi vcas xr vss sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=3 ad=1.74 as=1.305 pd=11.32 ps=8.87
XRSR1 sr sra vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSR2 sra srb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSR3 srb src vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSR4 src vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSR5 src vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSR6 src vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51

* vg switch, closed when PD and fc are low; L = 0.5 um for low leakage into VGT
XMTN vg vge vgi vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP vg vgeb vgi vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcas stack
* two lvt diodes, vcas 1.20 V at tt: M1 keeps 0.18 to 0.19 V over Vdsat at the hot corners
XMD1 vcs vcs m1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=144 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
XMD2 m1 m1 m2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=144 nf=16 ad=20.88 as=23.49 pd=148.64 ps=167.22
XMSW m2 stk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCV vcas vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* vcas filter
* The stacks sit on vcs, behind about 20 kohm that with the decaps on vcas makes a pole
* near 0.5 MHz, so that neither the reference's nor the stacks' noise reaches the cascodes.
* The bypass is closed in power-down and during fc, and opens before the fast-charge stack
* lets go, so that its release glitch stays on vcs.
XRF vcs vcas vss sky130_fd_pr__res_high_po w=0.35 l=20
XMFN vcs vgeb vcas vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16
XMFP vcs vge vcas vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* fast charge
* five times MP2 into five times the stack, so vcas charges to the same voltage
XMP3 vcs vbpf vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=60 ad=43.5 as=44.95 pd=322.9 ps=334.0
XMTFN vbpf fcd vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTFP vbpf fcdb vbp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUF vbpf fcd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDF1 vcs vcs f1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=720 nf=80 ad=104.4 as=105.7 pd=743.2 ps=752.2
XMDF2 f1 f1 f2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=720 nf=80 ad=104.4 as=105.7 pd=743.2 ps=752.2
XMSWF f2 fcs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* pd pull-down of vcas
* The sink copies a current that vcs sets through a poly resistor, not iref, so that the
* fall does not follow the cells' current over the corners.
XRC vcs rc vss sky130_fd_pr__res_high_po w=0.69 l=75
XMNC1 rc rc nc1 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 nc1 rc nc2 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC3 nc2 rc nc3 vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNCS nc3 pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSS vnh pdb rc vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH vnh vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* sink, 0.4 of the sampled current
XMPD1 pdn vnh pdm vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pdm vnh pdq vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD3 pdq vnh vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS vcas pd pdn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcas keeper
* MWK holds vcas at 0 in power-down, also after a power-up with PD high when CH holds
* nothing. Its gate waits for vcas to fall, since at the fast corners it outpulls the sink.
XMKP1 kp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 kg vcas kp vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN kg vcas vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKR kg pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWK vcas kg vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up path
* While init is high a replica thirty times wider drives vgi and a wide switch closes onto vg,
* whatever pd says. It runs at the replica's density, so vg does not move when init falls.
* Its 1/gm and the switch together set how fast VGT and Cac_in settle once the slew path
* has stopped, about 2.7 us on their 20 nF at ss_cold, within the 1024-clock window.
XMNI ni iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XMNIS pi init ni vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI0 pi pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMPIU pi init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* thirty times MP1
XMPI vgi pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=900 nf=180 ad=130.5 as=131.95 pd=968.7 ps=980.45
* cascode bias, half the vcas stack at the same density
XMPIC vcasr pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.22 pd=32.9 ps=39.48
XMDI1 vcasr vcasr mi vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=72 nf=8 ad=10.44 as=11.745 pd=74.32 ps=83.61
XMDI2 mi mi vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=72 nf=8 ad=10.44 as=11.745 pd=74.32 ps=83.61
XMICD vcasr initb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* thirty times M1R, M2R and the conductance of RSR
XM1I xi vgi si vss sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=60 ad=26.1 as=26.97 pd=193.74 ps=200.26
XM2I vgi vcasr xi vss sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=90 ad=39.15 as=40.02 pd=290.58 ps=297.05
XRSI1 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI2 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI3 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI4 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI5 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI6 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI7 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI8 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSI9 si vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
* init switch, lvt for overdrive with vgi near mid-rail at ss_cold
XMTI vg initb vgi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=480 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.67
* slew path
* Adds current into vg only while vg is well below the power-up replica's level, which the
* replica alone sets. The sense is two units of the replica on the replica's cascode bias,
* fed at 5/6 of its density, so it takes all of its feed about 2 % under the level at every
* corner and the remainder that the mirrors multiply is then nothing. Fed from pi and
* pulled off by MLU, so it is off whenever init is low; vbp and vcas carry none of it.
XMLF ls pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XM2S ls vcasr xs vss sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
XM1S xs vg ss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRSS1 ss ssa vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS2 ss ssa vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS3 ssa ssb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS4 ssa ssb vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS5 ssb ssc vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS6 ssb ssc vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS7 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS8 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS9 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS10 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS11 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRSS12 ssc vss vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XMLD ls ls vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 4 x MLD into a pfet diode, 6.5 x that into vg: 52 iref, 3.6 mA at ss_cold from 0.4 V
XMLM lg ls vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* L = 0.2 um, since at 0.15 um the off output leaks 0.55 uA into vg at ff_hot
XMLP lg lg vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMLO vg lg vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=416 nf=52 ad=60.32 as=62.64 pd=431.08 ps=447.66
XMLU lg init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vgi held low in power-down outside the window, or the wide switch passes MP1's and
* MPI's leakage into VGT
XMVC1 vgi pd vc1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC2 vc1 initb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPUI holds vbp at vdd while init keeps bias_ref on with PD high, or MP2 lifts vcas at
* ff_hot. It acts only then, since at an ordinary PD edge MP2 must not turn off before the
* stack opens.
XMPUI vbp piu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* piu = nand(pd, init)
XMA1 piu pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2 piu init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3 piu pd pa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA4 pa init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold bias on vg
* A beta multiplier of its own, in weak inversion, feeds a stack of sixty 0.84/0.15 nfets
* with one gate, which keeps the short channel's threshold as M1 does. It runs only in
* power-down, so that it never pulls on the replica through the vg switch.
XMHS hv pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN1 hn hn vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN2 hp hn hr vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XHR hr vss vss sky130_fd_pr__res_high_po w=0.35 l=666
XHP1 hn hp hv vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP2 hp hp hv vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice XHP2, so that the multiplier's own branches carry half the stack's current
XHP3 vg hp hv vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* start-up
XHS1 st vss s1 vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS2 s1 vss s2 vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS3 s2 vss s3 vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS4 s3 vss hv vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHS5 st hn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHS6 hp st vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stack
XMHN1 vg vg h1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN2 h1 vg h2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN3 h2 vg h3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN4 h3 vg h4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN5 h4 vg h5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN6 h5 vg h6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN7 h6 vg h7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN8 h7 vg h8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN9 h8 vg h9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN10 h9 vg h10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN11 h10 vg h11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN12 h11 vg h12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN13 h12 vg h13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN14 h13 vg h14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN15 h14 vg h15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN16 h15 vg h16 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN17 h16 vg h17 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN18 h17 vg h18 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN19 h18 vg h19 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN20 h19 vg h20 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN21 h20 vg h21 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN22 h21 vg h22 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN23 h22 vg h23 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN24 h23 vg h24 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN25 h24 vg h25 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN26 h25 vg h26 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN27 h26 vg h27 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN28 h27 vg h28 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN29 h28 vg h29 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN30 h29 vg h30 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN31 h30 vg h31 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN32 h31 vg h32 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN33 h32 vg h33 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN34 h33 vg h34 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN35 h34 vg h35 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN36 h35 vg h36 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN37 h36 vg h37 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN38 h37 vg h38 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN39 h38 vg h39 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN40 h39 vg h40 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN41 h40 vg h41 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN42 h41 vg h42 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN43 h42 vg h43 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN44 h43 vg h44 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN45 h44 vg h45 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN46 h45 vg h46 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN47 h46 vg h47 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN48 h47 vg h48 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN49 h48 vg h49 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN50 h49 vg h50 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN51 h50 vg h51 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN52 h51 vg h52 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN53 h52 vg h53 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN54 h53 vg h54 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN55 h54 vg h55 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN56 h55 vg h56 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN57 h56 vg h57 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN58 h57 vg h58 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN59 h58 vg h59 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN60 h59 vg h60 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHD h60 pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads: routed lengths estimated for a block of about 250 x 200 um, at 0.085 fF/um
* (minimum-width met1 to substrate in the kit's nominal tech LEF: 25.8 aF/um2 and 40.6 aF/um
* of edge); removed once the block is drawn and extracted
* wire load, 250 um
Cw_vcas vcas vss 21.2f
* wire load, 250 um
Cw_vcs vcs vss 21.2f
* wire load, 200 um
Cw_vbp vbp vss 17f
* wire load, 100 um
Cw_vbpf vbpf vss 8.5f
* wire load, 200 um
Cw_vgi vgi vss 17f
* wire load, 150 um
Cw_vg vg vss 12.8f
* wire load, 100 um
Cw_iref iref vss 8.5f
* wire load, 60 um
Cw_vcasr vcasr vss 5.1f
* wire load, 80 um
Cw_pi pi vss 6.8f
* wire load, 40 um
Cw_rc rc vss 3.4f
* wire load, 30 um
Cw_vnh vnh vss 2.55f
* wire load, 200 um
Cw_pd pd vss 17f
* wire load, 150 um
Cw_pdb pdb vss 12.8f
* wire load, 60 um
Cw_fc fc vss 5.1f
* wire load, 40 um
Cw_fcb fcb vss 3.4f
* wire load, 40 um
Cw_fce fce vss 3.4f
* wire load, 60 um
Cw_fceb fceb vss 5.1f
* wire load, 60 um
Cw_fcd fcd vss 5.1f
* wire load, 40 um
Cw_fcdb fcdb vss 3.4f
* wire load, 40 um
Cw_fcs fcs vss 3.4f
* wire load, 60 um
Cw_vge vge vss 5.1f
* wire load, 60 um
Cw_vgeb vgeb vss 5.1f
* wire load, 120 um
Cw_init init vss 10.2f
* wire load, 100 um
Cw_initb initb vss 8.5f
* wire load, 40 um
Cw_rdy rdy vss 3.4f
* wire load, 60 um
Cw_rdyb rdyb vss 5.1f
* wire load, 40 um
Cw_stk stk vss 3.4f
* wire load, 40 um
Cw_piu piu vss 3.4f
* wire load, 20 um
Cw_kg kg vss 1.7f
* wire load, 40 um
Cw_hv hv vss 3.4f
* wire load, 30 um
Cw_hn hn vss 2.55f
* wire load, 40 um
Cw_hp hp vss 3.4f
* wire load, 20 um
Cw_hr hr vss 1.7f
* wire load, 40 um
Cw_ls ls vss 3.4f
* wire load, 40 um
Cw_ss ss vss 3.4f
* wire load, 80 um
Cw_lg lg vss 6.8f
.ends bias_mirror

.subckt bias_osc vdd vss en osc

* reference, a few nA, running whenever the supply is up
* The current is set by the self-cascode of four long pfets against the weak-inversion pair
* XMR3 and XMR4. It is not switched by en: at these currents its nodes take tens of us to
* settle, and the oscillator must start within a period of en rising.
XMR1A mid1 scm vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR1B mid scm mid1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR2A scm2 scm mid vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMR2B scm scm scm2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* unit devices with m, since a wide 0.42 um pfet conducts far less than its width says in
* weak inversion
XMR3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 nb pg mid vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMR5 nb nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 pg nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 scm nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* decoupling, so that the switching mirrors' drains do not kick the reference
XCP pg vdd sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCN nb vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
* start-up: XMS1 feeds nb until the reference pulls pg down
XMS1 nb start vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 start pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS start vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* ramp and trip
* ramp charges from 0 until the lvt nfet XMT outpulls XMX, about 0.3 to 0.5 V. That is under
* the output nfet's threshold, so the output draws no crowbar current along the ramp. While
* en is low XME opens XMT, and every node rests at a rail with no current in the mirrors.
XMC ramp pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT trip ramp tripsrc vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME tripsrc en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX trip pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
* regeneration, which lifts ramp to vdd once trip falls
XMF regen trip vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG ramp reset regen vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset
* reset rises at once after the trip, cuts the regeneration and empties ramp. It falls at
* the starved rate of XMS after trip has recovered through XMX, and ramp starts again. XMP
* is long: at 0.5 um it leaks more than XMS sinks at the slow corners, and at 2 um reset
* rose so fast at ff_cold that a pulse on ramp stopped short of the output's threshold.
XMP reset trip vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN reset trip resetsrc vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS resetsrc nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMR ramp reset vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, a low pulse of about a nanosecond on each trip; osc rises at the end of the pulse
XIP osc ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN osc ramp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, 20 um each
Cw_ramp ramp vss 1.7f
Cw_trip trip vss 1.7f
Cw_reset reset vss 1.7f
.ends bias_osc
