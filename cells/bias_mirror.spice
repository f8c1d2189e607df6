.subckt bias_mirror vdd vss pd fc init rw rs iref vg vcas osc

* logic, minimum-size gates
XMI1 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3 fcb fc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4 fcb fc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI9 initb init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI10 initb init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI19 rwb rw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI20 rwb rw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ren = nand(pd, initb, rwb): the replica runs with the reference, series nfets three times as wide
XMR1 ren pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2 ren initb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR3 ren rwb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR4 ren pd r1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMR5 r1n initb r2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMR6 r2n rwb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMI21 renb ren vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI22 renb ren vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* vcas stack feed, 2.4 x MP0
XMP2 vcs vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=12 ad=8.7 as=10.15 pd=64.58 ps=75.32
XMPU vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* cell replica
* One replica sets vg in operation, through the power-up window and in each refresh window
* of a power-down. It has its own feed from iref and its own cascode bias, so it runs with
* vbp held at vdd and vcas at 0, and nothing that moves vcas moves vgi. At 30/33 of a cell
* its 1/gm and XMTI settle the 20 nF of VGT and Cac_in with about 1.3 us at ss_cold.
XMNI ni iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XMNIS pi ren ni vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPI0 pi pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMPIU pi ren vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feed, 36 iref
XMPI vgi pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=900 nf=180 ad=130.5 as=131.95 pd=968.7 ps=980.45
* cascode bias, half the vcas stack at the same density
XMPIC vcasr pi vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=6 ad=4.35 as=5.22 pd=32.9 ps=39.48
XMDI1 vcasr vcasr mi vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=72 nf=8 ad=10.44 as=11.745 pd=74.32 ps=83.61
XMDI2 mi mi vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=72 nf=8 ad=10.44 as=11.745 pd=74.32 ps=83.61
XMICD vcasr renb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 and 30 of the cell's 3 um fingers, 30/33 of the conductance of its Rs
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
* strong path to vg, lvt for overdrive with vgi near mid-rail at ss_cold
XMTI vg spcb vgi vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=480 nf=48 ad=69.6 as=72.5 pd=493.92 ps=514.67
* slew path
* Adds current into vg only while vg is well below the replica's level, which the replica
* alone sets. The sense is two units of the replica on the replica's cascode bias,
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
* vgi held low while the replica is off, once the strong path has opened, or MPI's leakage
* reaches VGT
XMVC1 vgi renb vc1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVC2 vc1 spcb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MPUI holds vbp at vdd while init or a refresh window keeps bias_ref on with PD high, or MP2
* lifts vcas (276 uA at ff_hot against a sink of about 10 uA). It acts only then, since at an
* ordinary PD edge MP2 must not turn off before the stack opens.
XMPUI vbp piu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* piu = nand(pd, ren)
XMA1 piu pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2 piu ren vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3 piu pd pa vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA4 pa ren vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strong path control
* XMTI closes while init is high, in a refresh window while rs is high, and in operation
* once wk has risen, about 0.5 us after PD falls, when the replica has started and vgi has
* settled; until then VGT holds its charge. PD rising opens it at once.
XMWU wd pd vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWD wd pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCW wd vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XMI23 wkb wd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI24 wkb wd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI25 wk wkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI26 wk wkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* spo = nor(init, rs, wk), series pfets three times as wide
XMS1 s1p init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMS2 s2p rs s1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMS3 spo wk s2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMS4 spo init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 spo rs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 spo wk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI27 spc spo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI28 spc spo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives XMTI's 1.3 pF of gate in about a nanosecond
XMI29 spcb spc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMI30 spcb spc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* refresh oscillator, running while PD is high and init is low
* osce = nor(pdb, init)
XMO19 o6 pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO20 osce init o6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMO21 osce pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO22 osce init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xosc vdd vss osce osc bias_osc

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
Cw_ls ls vss 3.4f
* wire load, 40 um
Cw_ss ss vss 3.4f
* wire load, 80 um
Cw_lg lg vss 6.8f
* wire load, 60 um
Cw_rw rw vss 5.1f
* wire load, 100 um
Cw_rs rs vss 8.5f
* wire load, 60 um
Cw_ren ren vss 5.1f
* wire load, 60 um
Cw_renb renb vss 5.1f
* wire load, 20 um
Cw_wd wd vss 1.7f
* wire load, 40 um
Cw_wk wk vss 3.4f
* wire load, 40 um
Cw_spc spc vss 3.4f
* wire load, 150 um
Cw_spcb spcb vss 12.8f
* wire load, 40 um
Cw_osce osce vss 3.4f
* wire load, 150 um
Cw_osc osc vss 12.8f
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
* start-up
* A comparator on the reference's own current. XMS2, twenty copies of XMR3 at half its length,
* can carry 37 to 120 nA with the reference running, against the 4.5 to 44 nA of the sink XMSK.
* start falls whenever the reference is dead, after any supply ramp or at any later time, and
* XMS1 then feeds nb. With the reference running start sits within 14 mV of vdd and XMS1 is off.
XMS1 nb start vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 start pg vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=20
XMSK1 start sg sk1 vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSK2 sk1 sg sk2 vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSK3 sk2 sg vss vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* sink bias, a pfet and an lvt nfet diode in series across the supply: it has no zero-current
* state, so it needs no start-up of its own. W = 0.55 um, since 0.42/20 devices give nan at ss.
XMSP1 sp1 sg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSP2 sp2 sg sp1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSP3 sp3 sg sp2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSP4 sg sg sp3 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSN1 sg sg sn1 vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSN2 sn1 sg sn2 vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMSN3 sn2 sg vss vss sky130_fd_pr__nfet_01v8_lvt L=20 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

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

* output, a low pulse of 2 to 3 ns on each trip; osc rises at the end of the pulse
* A buffer of two inverters drives the wire to the sequencer, since XIN alone left the pulse
* short of full swing on 23 fF.
XIP pn ramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN pn ramp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 pp pn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 pp pn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 osc pp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIN3 osc pp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads, 20 um each
Cw_ramp ramp vss 1.7f
Cw_trip trip vss 1.7f
Cw_reset reset vss 1.7f
Cw_start start vss 1.7f
.ends bias_osc
