v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {th_boot hold-mode feedthrough bench. One sample of vin_from (trk high for t_track from 100 ns); in the
hold, once vhold has settled (hold edge + 20 ns), vin steps to the other end of its range
(1 ns edge) and 40 ns later back to vin_from. feedthrough = |vhold 5 ns after a step's end - vhold at its
start| / |vin step|, the larger of the two steps (signed figures in the .json).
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
value="pwl(0 0 CACE[1.21e-07 + CACE\{t_track\} + 8e-08 + 11e-9] 0 CACE[1.21e-07 + CACE\{t_track\} + 8e-08 + 12e-9] CACE\{vdd\})"
savecurrent=false}
N 640 -30 640 -60 {lab=slp}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=slp}
N 640 30 640 60 {lab=GND}
C {devices/gnd.sym} 640 60 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 760 0 0 0 {name=Vtrk
value="pulse(0 CACE\{vdd\} 1e-07 1n 1n CACE[CACE\{t_track\} - 1e-9] 1)"
savecurrent=false}
N 760 -30 760 -60 {lab=trk}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l16 sig_type=std_logic lab=trk}
N 760 30 760 60 {lab=GND}
C {devices/gnd.sym} 760 60 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 880 0 0 0 {name=Vin
value="pwl(0 CACE\{vin_from\} CACE[1.21e-07 + CACE\{t_track\}] CACE\{vin_from\} CACE[1.22e-07 + CACE\{t_track\}] CACE[CACE\{vin_min\} + CACE\{vin_max\} - CACE\{vin_from\}] CACE[1.61e-07 + CACE\{t_track\}] CACE[CACE\{vin_min\} + CACE\{vin_max\} - CACE\{vin_from\}] CACE[1.62e-07 + CACE\{t_track\}] CACE\{vin_from\})"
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
.control
* one thread per ngspice run: CACE runs the simulations in parallel, each in its own
* run folder (-j); more threads than cores spin
set num_threads=1
tran 50p CACE[1.21e-07 + CACE\{t_track\} + 8e-08 + 2.72e-07] 0 1e-10
write CACE\{simpath\}/tran.raw
* measurements and invariants in Python (scrim/post.py): see the module's docstring
shell CACE\{root\}/.venv/bin/python CACE\{root\}/scrim/post.py feedthrough CACE\{simpath\}/tran.raw CACE\{DUT_path\} CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vdd=CACE\{vdd\} f_sample=CACE\{f_sample\} t_track=CACE\{t_track\} temperature=CACE\{temperature\} 
.endc
"}
