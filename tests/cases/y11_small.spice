* Small-signal gain cell of known values for model/y11.py and tests/test_y11.py.
* Ports: g (input), d (drain, AC ground in the test), vss.
* Values near the da_cell's at tt: M1's gm and Cgs, Rs of res_high_po, the MIM Cs, and CJ
* standing for M1's source junction, which stays when Cs is removed ("without Cs").
* Csrc = CS + CJ = 80 fF with Cs, 60 fF without; x = gm*Rs*Csrc/Cgs = 0.47 and 0.35.
* Element names are read by the script: RG, CGS, GM, RS, CS, CJ. Keep each on one line.
.subckt y11_small g d vss
RG g gi 5
CGS gi s 128f
GM d s gi s 52m
RS s vss 14.4
CS s vss 20f
CJ s vss 60f
.ends y11_small
