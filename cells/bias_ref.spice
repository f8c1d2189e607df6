.subckt bias_ref vdd vss pd init rw iref

* enable logic, minimum-size gates
* init or a refresh window overrides pd, so the reference runs through the power-up window
* and through each window of a power-down
XMI3 initb init vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4 initb init vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5 rwb rw vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI6 rwb rw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pdeb = nand(pd, initb, rwb), series nfets three times as wide
XMA1 pdeb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2 pdeb initb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA5 pdeb rwb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3 pdeb pd na vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMA4 na initb nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMA6 nb rwb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMI1 pde pdeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2 pde pdeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier
* unit diode, L = 1 um for matching and output resistance
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* four times MN1, so gm(MN1) = 1/Rb
XMN2 vp vn sr vss sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* Rb of n+ diffusion with a poly tail, about 1.85 kohm. The diffusion's +0.14 %/K offsets
* most of the mobility's fall with temperature, so the cells' current spreads 1.57x over the
* corners where an all-poly Rb gave 2.3x. The poly share sets ss_cold against ff_hot.
* the poly sits on sr and the diffusion below it: with the diffusion's junctions on sr
* the transient stopped at the PD edge at ss_hot (timestep too small on sr)
XRbp sr rb vss sky130_fd_pr__res_high_po w=2.85 l=1.3
XRb rb vss vss sky130_fd_pr__res_generic_nd w=1 l=13
* 40/1 keeps |Vgs| near 1 V, for headroom at 1.71 V
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* output, twice MP2: iref is 113 uA at tt
XMP3 iref vp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* start-up
* weak pull-up of about 2 uA; the L = 20 um bin fails the ss model check
XMS1 st pde vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* far stronger than MS1, so st falls once vn is up
XMS2 st vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls vp low while the core is dead
XMS3 vp st vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeps the start-up from fighting the power-down
XMS4 st pde vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* L = 1 um: clamps of minimum length snapped vn and vp so fast that the diffusion
* resistor's junctions stopped the transient at the PD edge (timestep too small)
XMPD1 vp pdeb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 vn pde vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads: routed lengths estimated for a block of about 100 x 80 um, at 0.085 fF/um
* (minimum-width met1 to substrate in the kit's nominal tech LEF: 25.8 aF/um2 and 40.6 aF/um
* of edge); removed once the block is drawn and extracted
* wire load, 60 um
Cw_vn vn vss 5.1f
* wire load, 100 um
Cw_vp vp vss 8.5f
* wire load, 20 um
Cw_sr sr vss 1.7f
* wire load, 50 um
Cw_iref iref vss 4.25f
* wire load, 20 um
Cw_st st vss 1.7f
* wire load, 40 um
Cw_pd pd vss 3.4f
* wire load, 30 um
Cw_init init vss 2.55f
* wire load, 30 um
Cw_initb initb vss 2.55f
* wire load, 30 um
Cw_rw rw vss 2.55f
* wire load, 30 um
Cw_rwb rwb vss 2.55f
* wire load, 40 um
Cw_pdeb pdeb vss 3.4f
* wire load, 40 um
Cw_pde pde vss 3.4f
.ends bias_ref
