v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {th_boot sleep-power bench (.op, gmin 1e-15). slp high; trk low, then trk high; power = sum over
vdd, vin, trk and slp of V * I delivered into the cell.
(CACE template written by python -m scrim.benches)} 0 -400 0 0 0.3 0.3 {}
C {th_boot.sym} 0 0 0 0 {name=x1}
N -120 -40 -180 -40 {lab=vin}
C {devices/lab_pin.sym} -180 -40 0 0 {name=p0 sig_type=std_logic lab=vin}
N -120 0 -180 0 {lab=trk}
C {devices/lab_pin.sym} -180 0 0 0 {name=p1 sig_type=std_logic lab=trk}
N -120 40 -180 40 {lab=slp}
C {devices/lab_pin.sym} -180 40 0 0 {name=p2 sig_type=std_logic lab=slp}
N 120 0 180 0 {lab=vhold}
C {devices/lab_pin.sym} 180 0 0 1 {name=p3 sig_type=std_logic lab=vhold}
N 0 -100 0 -160 {lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=p4 sig_type=std_logic lab=vdd}
N 0 100 0 160 {lab=vss}
C {devices/lab_pin.sym} 0 160 0 0 {name=p5 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 400 0 0 0 {name=Vdd
value="CACE\{vdd\}"
savecurrent=false}
N 400 -30 400 -60 {lab=vdd}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 400 30 400 60 {lab=GND}
C {devices/gnd.sym} 400 60 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 520 0 0 0 {name=Vss
value="0"
savecurrent=false}
N 520 -30 520 -60 {lab=vss}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
N 520 30 520 60 {lab=GND}
C {devices/gnd.sym} 520 60 0 0 {name=l13 lab=GND}
C {devices/vsource.sym} 640 0 0 0 {name=Vslp
value="dc CACE\{vdd\}"
savecurrent=false}
N 640 -30 640 -60 {lab=slp}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=slp}
N 640 30 640 60 {lab=GND}
C {devices/gnd.sym} 640 60 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 760 0 0 0 {name=Vtrk
value="dc 0"
savecurrent=false}
N 760 -30 760 -60 {lab=trk}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l16 sig_type=std_logic lab=trk}
N 760 30 760 60 {lab=GND}
C {devices/gnd.sym} 760 60 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 880 0 0 0 {name=Vin
value="CACE\{vin\}"
savecurrent=false}
N 880 -30 880 -60 {lab=vin}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l18 sig_type=std_logic lab=vin}
N 880 30 880 60 {lab=GND}
C {devices/gnd.sym} 880 60 0 0 {name=l19 lab=GND}
C {devices/capa.sym} 1000 0 0 0 {name=Cl value=CACE\{c_load\} m=1}
N 1000 -30 1000 -60 {lab=vhold}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l30 sig_type=std_logic lab=vhold}
N 1000 30 1000 60 {lab=GND}
C {devices/gnd.sym} 1000 60 0 0 {name=l31 lab=GND}
C {devices/code_shown.sym} 0 240 0 0 {name=sim only_toplevel=false value="
* the kit's combined library, the corner's section on its own (loads in 0.2 s, not 5.5)
.lib CACE\{root\}/build/lib/combined/CACE\{corner\}.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* leakage matters in every bench (droop, sleep tail): default gmin adds ~2 pA a node
.option gmin=CACE\{gmin\}
* gear: the trapezoidal rule rings +-30 mV step to step on stiff nodes (seen at 1 ns steps)
.option method=gear
* reltol 1e-5, not the default 1e-3: at 1e-3 the independent cross-check (scrim.crosscheck)
* found settling 11 % low (ss/1.62/85 extracted 0.860 mV; 0.970 at 1e-5, 0.988 at 1e-6), the
* 0.3 ns holdb spike 60 mV low and the supply charge 3 % low; 1e-5 costs ~17 % of CPU
.option reltol=1e-5
* vhold starts at vss, as after a long sleep: the DC level of the floating hold node is
* otherwise whatever the solver lands on (the extracted netlist once started at 40 V)
.ic v(vhold)=0
* the floating hold node's first guess for .op: Newton and gmin/source stepping fail
* on the extracted netlist and the pseudo-transient fallback stopped with vhold at
* -0.288 V, short of its leakage equilibrium (+0.089 V, where the trk-high .op
* lands too): a forward-biased junction read as 1.29 nW. From vss it ends there.
.nodeset v(vhold)=0
.control
* one thread per ngspice run: CACE runs the simulations in parallel, each in its own
* run folder (-j); more threads than cores spin
set num_threads=1
op
let p0 = -(v(vdd) * i(vdd) + v(vin) * i(vin) + v(trk) * i(vtrk) + v(slp) * i(vslp))
* a shell variable: the next op starts a new plot and p0 goes with the old one
set p0s = $&p0
alter vtrk dc = CACE\{vdd\}
op
let p1 = -(v(vdd) * i(vdd) + v(vin) * i(vin) + v(trk) * i(vtrk) + v(slp) * i(vslp))
echo $p0s $&p1 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
