* One-device DUT for the stress gate's edge tests (tests/th_boot/test_th_boot_gates.py): the main switch of
* th_boot with the cell's pins; gb and bb are internal nets (x1.gb, x1.bb in a bench's raw file).
.subckt th_boot vin trk slp vhold vdd vss
XMS vin gb vhold bb sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
