* Two bank cells as pex.py writes an extracted block (written for tests/test_settle.py, not an extraction):
* Magic's position names for the switch nodes, parasitic R splitting a net into sub-nodes, unit MIMs with
* either plate listed first, a merged switch (m = 4), bias nfets and a decoupling MIM between vdd and vss.
* Cell 0 (bit cb0): x = a_10_10# (MIM to outp), y = a_20_10# (MIM to outn).
* Cell 1 (bit cb1): x = a_30_10# with sub-node a_30_10#.n1 (R), y = a_40_10#; its MIMs listed plate-first.
.subckt dtb_dco_rc outn outp vdd vss cb1 cb0
R0 outp outp.n1 12.5
R1 outn outn.n1 12.5
X1 a_10_10# cb0 a_20_10# vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.87 ps=6.87 w=2 l=0.15 m=4 mult=4
X2 outp.n1 a_10_10# sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 a_20_10# outn.n1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X4 a_10_10# vdd a_50_10# vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 a_20_10# vdd a_50_10# vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 a_50_10# cb0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
R2 a_30_10# a_30_10#.n1 4.2
X7 a_40_10# cb1 a_30_10#.n1 vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.87 as=0.58 ps=4.58 w=2 l=0.15 m=4 mult=4
X8 a_30_10# outp sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X9 a_40_10# outn sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X10 vdd vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 a_30_10# vss 1.2f
.ends dtb_dco_rc
.SUBCKT dtb_medium
+ p n b vdd vss
Mxsw x b y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ENDS
.subckt dtb_dco outp outn vdd vss cb0 cb1
Xrc outn outp vdd vss cb1 cb0 dtb_dco_rc
.ends dtb_dco
