* Written for the tests: a DUT of several FETs and MIM capacitors for the stress monitor. XM1,
* XM2, XM3 and XC1 have nets of their own (a voltage planted on one of their terminal pairs
* reaches no other device); XM4, XM5, XM6, XC2 and XC3 sit between the rails and on shared nets.
.subckt many a b vdd vss
XM1 d1 g1 s1 b1 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XM2 d2 g2 s2 b2 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84
+ nf=1
XM3 d3 g3 s3 b3 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1
XC1 t1 u1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XM4 a b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2
XM5 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM6 vdd a b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XC2 a vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC3 vdd b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends
