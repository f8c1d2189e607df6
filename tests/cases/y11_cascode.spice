* known values for the extended Re(Y11) formula, near the da_cell's at tt
* model/y11.py reads every element below by name: keep each on one line
.subckt y11_cascode g d vss

* gate resistance and M1's gate capacitances
RG g gi 5
CGS gi si 128f
CGD gi xi 38f
CGB gi b 29f

* M1's channel
GM xi si gi si 52m
GMB xi si b si 8.4m
GDS xi si xi si 5.3m

* transcapacitance: a gate swing moves CCM of channel charge from the source side to the drain
ECM cm 0 gi si 1
CCM cm cmi 38f
VCM cmi 0 0
FCM xi si VCM -1

* diffusion resistance
RSS si s 2
RDD xi x 3

* degeneration and its capacitance
RS s vss 14.4
CS s vss 20f

* junctions and the body resistors
CJ si sb 60f
CJD xi db 50f
RBPB b vss 50
RBPS b sb 45
RBPD b db 55
RBSB sb vss 40
RBDB db vss 60

* cascode node: M2's gm + gmbs + gds and its capacitance
GX d x vss x 100m
CX x vss 340f
.ends y11_cascode
