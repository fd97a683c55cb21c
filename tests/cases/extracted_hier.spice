* Written for the tests: the shape of a Magic ext2spice (lvs, hierarchical) netlist, one
* generated device per subckt with its extra substrate port, the cell last.
.subckt sky130_fd_pr__nfet_01v8_AAAAAA a_n73_n11# a_n33_n99# a_15_n11# a_n175_n185#
+ VSUBS
X0 a_15_n11# a_n33_n99# a_n73_n11# a_n175_n185# sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 a_n73_n11# a_n33_n99# 0.01478f
.ends

.subckt sky130_fd_pr__cap_mim_m3_1_BBBBBB m3_n726_n580# c1_n686_n540# VSUBS
X0 c1_n686_n540# m3_n726_n580# sky130_fd_pr__cap_mim_m3_1 l=5.4 w=5.4
.ends

.subckt th_boot vin trk slp vhold vdd vss
XMS vhold gb vin bb vss sky130_fd_pr__nfet_01v8_AAAAAA
XCB bb bt vss sky130_fd_pr__cap_mim_m3_1_BBBBBB
C1 vhold bb 0.1f
.ends
