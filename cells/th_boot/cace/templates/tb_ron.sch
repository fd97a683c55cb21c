v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {th_boot Ron bench. One hold (boost capacitor charged), then trk high from 100 ns to 2600 ns while vin steps
through 24 levels vin_min..vin_max (ends included) from 200 ns, one pair of 50 ns halves each,
-1 uA then +1 uA drawn from vhold. Ron(vin) = change of vin - vhold from the first half's end to the second's / (2 i_test).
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
value="pwl(0 0 CACE[2.6e-06 + 11e-9] 0 CACE[2.6e-06 + 12e-9] CACE\{vdd\})"
savecurrent=false}
N 640 -30 640 -60 {lab=slp}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=slp}
N 640 30 640 60 {lab=GND}
C {devices/gnd.sym} 640 60 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 760 0 0 0 {name=Vtrk
value="pwl(0 0 1e-07 0 1.01e-07 CACE\{vdd\} 2.6e-06 CACE\{vdd\} 2.601e-06 0)"
savecurrent=false}
N 760 -30 760 -60 {lab=trk}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l16 sig_type=std_logic lab=trk}
N 760 30 760 60 {lab=GND}
C {devices/gnd.sym} 760 60 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 880 0 0 0 {name=Vin
value="pwl(0 \{CACE\{vin_min\} + 0 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 3e-07 \{CACE\{vin_min\} + 0 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 3.01e-07 \{CACE\{vin_min\} + 1 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 4e-07 \{CACE\{vin_min\} + 1 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 4.01e-07 \{CACE\{vin_min\} + 2 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 5e-07 \{CACE\{vin_min\} + 2 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 5.01e-07 \{CACE\{vin_min\} + 3 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 6e-07 \{CACE\{vin_min\} + 3 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 6.01e-07 \{CACE\{vin_min\} + 4 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 7e-07 \{CACE\{vin_min\} + 4 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 7.01e-07 \{CACE\{vin_min\} + 5 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 8e-07 \{CACE\{vin_min\} + 5 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 8.01e-07 \{CACE\{vin_min\} + 6 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 9e-07 \{CACE\{vin_min\} + 6 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 9.01e-07 \{CACE\{vin_min\} + 7 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1e-06 \{CACE\{vin_min\} + 7 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.001e-06 \{CACE\{vin_min\} + 8 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.1e-06 \{CACE\{vin_min\} + 8 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.101e-06 \{CACE\{vin_min\} + 9 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.2e-06 \{CACE\{vin_min\} + 9 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.201e-06 \{CACE\{vin_min\} + 10 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.3e-06 \{CACE\{vin_min\} + 10 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.301e-06 \{CACE\{vin_min\} + 11 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.4e-06 \{CACE\{vin_min\} + 11 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.401e-06 \{CACE\{vin_min\} + 12 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.5e-06 \{CACE\{vin_min\} + 12 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.501e-06 \{CACE\{vin_min\} + 13 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.6e-06 \{CACE\{vin_min\} + 13 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.601e-06 \{CACE\{vin_min\} + 14 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.7e-06 \{CACE\{vin_min\} + 14 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.701e-06 \{CACE\{vin_min\} + 15 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.8e-06 \{CACE\{vin_min\} + 15 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.801e-06 \{CACE\{vin_min\} + 16 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.9e-06 \{CACE\{vin_min\} + 16 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 1.901e-06 \{CACE\{vin_min\} + 17 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2e-06 \{CACE\{vin_min\} + 17 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.001e-06 \{CACE\{vin_min\} + 18 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.1e-06 \{CACE\{vin_min\} + 18 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.101e-06 \{CACE\{vin_min\} + 19 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.2e-06 \{CACE\{vin_min\} + 19 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.201e-06 \{CACE\{vin_min\} + 20 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.3e-06 \{CACE\{vin_min\} + 20 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.301e-06 \{CACE\{vin_min\} + 21 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.4e-06 \{CACE\{vin_min\} + 21 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.401e-06 \{CACE\{vin_min\} + 22 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.5e-06 \{CACE\{vin_min\} + 22 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\} 2.501e-06 \{CACE\{vin_min\} + 23 * (CACE\{vin_max\} - CACE\{vin_min\}) / 23\})"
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
* bench test current drawn from vhold (square wave)
Itest vhold 0 pwl(0 0 2e-07 0 2.001e-07 -1e-06 2.5e-07 -1e-06 2.501e-07 1e-06 3e-07 1e-06 3.001e-07 -1e-06 3.5e-07 -1e-06 3.501e-07 1e-06 4e-07 1e-06 4.001e-07 -1e-06 4.5e-07 -1e-06 4.501e-07 1e-06 5e-07 1e-06 5.001e-07 -1e-06 5.5e-07 -1e-06 5.501e-07 1e-06 6e-07 1e-06 6.001e-07 -1e-06 6.5e-07 -1e-06 6.501e-07 1e-06 7e-07 1e-06 7.001e-07 -1e-06 7.5e-07 -1e-06 7.501e-07 1e-06 8e-07 1e-06 8.001e-07 -1e-06 8.5e-07 -1e-06 8.501e-07 1e-06 9e-07 1e-06 9.001e-07 -1e-06 9.5e-07 -1e-06 9.501e-07 1e-06 1e-06 1e-06 1.0001e-06 -1e-06 1.05e-06 -1e-06 1.0501e-06 1e-06 1.1e-06 1e-06 1.1001e-06 -1e-06 1.15e-06 -1e-06 1.1501e-06 1e-06 1.2e-06 1e-06 1.2001e-06 -1e-06 1.25e-06 -1e-06 1.2501e-06 1e-06 1.3e-06 1e-06 1.3001e-06 -1e-06 1.35e-06 -1e-06 1.3501e-06 1e-06 1.4e-06 1e-06 1.4001e-06 -1e-06 1.45e-06 -1e-06 1.4501e-06 1e-06 1.5e-06 1e-06 1.5001e-06 -1e-06 1.55e-06 -1e-06 1.5501e-06 1e-06 1.6e-06 1e-06 1.6001e-06 -1e-06 1.65e-06 -1e-06 1.6501e-06 1e-06 1.7e-06 1e-06 1.7001e-06 -1e-06 1.75e-06 -1e-06 1.7501e-06 1e-06 1.8e-06 1e-06 1.8001e-06 -1e-06 1.85e-06 -1e-06 1.8501e-06 1e-06 1.9e-06 1e-06 1.9001e-06 -1e-06 1.95e-06 -1e-06 1.9501e-06 1e-06 2e-06 1e-06 2.0001e-06 -1e-06 2.05e-06 -1e-06 2.0501e-06 1e-06 2.1e-06 1e-06 2.1001e-06 -1e-06 2.15e-06 -1e-06 2.1501e-06 1e-06 2.2e-06 1e-06 2.2001e-06 -1e-06 2.25e-06 -1e-06 2.2501e-06 1e-06 2.3e-06 1e-06 2.3001e-06 -1e-06 2.35e-06 -1e-06 2.3501e-06 1e-06 2.4e-06 1e-06 2.4001e-06 -1e-06 2.45e-06 -1e-06 2.4501e-06 1e-06 2.5e-06 1e-06 2.5001e-06 -1e-06 2.55e-06 -1e-06 2.5501e-06 1e-06 2.6e-06 1e-06 2.6001e-06 0)
.control
* one thread per ngspice run: CACE runs the simulations in parallel, each in its own
* run folder (-j); more threads than cores spin
set num_threads=1
tran 50p CACE[2.6e-06 + 2.72e-07] 0 1e-10
write CACE\{simpath\}/tran.raw
* measurements and invariants in Python (scrim/post.py): see the module's docstring
shell CACE\{root\}/.venv/bin/python CACE\{root\}/scrim/post.py ron CACE\{simpath\}/tran.raw CACE\{DUT_path\} CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vdd=CACE\{vdd\} f_sample=CACE\{f_sample\} t_track=CACE\{t_track\} temperature=CACE\{temperature\} i_test=1e-06 t_itest=5e-08 t_ramp0=2e-07 t_ramp1=2.6e-06 vin_min=CACE\{vin_min\} vin_max=CACE\{vin_max\}
.endc
"}
