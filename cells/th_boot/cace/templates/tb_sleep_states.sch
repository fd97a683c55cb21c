v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {th_boot input-state bench: every order of the slp and trk edges (1 ns), for the invariants (stress at
every instant, hold, sleep tail). trk samples vin_min twice at f_sample; sleep is entered from hold
(slp rising, trk low); in sleep trk pulses twice at f_sample (t_track high), then in bursts
(3 at 10 MHz, 3 at 25 MHz, half high), vin moves to vin_max; trk rises in sleep and slp falls
20 ns later (wake-up into track); one period later sleep is entered from track (slp rising in
the middle of the window, trk falling in sleep), vin moves to vin_min; wake-up with trk low
50 ns before a track window; then the standard sleep tail. The last trk fall of each group in sleep
is followed by at least 200 ns of sleep. Figure: wake_settling = |vhold - vin| at the end of the first track window after the wake-up,
a full-scale step down (vin_max held across sleep, vin_min tracked): the receiver this cell serves
sleeps between bits and uses its first sample after waking, so a designer needs to know it settles
(printed beside the settling row, not judged by it).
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
value="pwl(0 0 CACE[1.11e-07 + 1 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1.12e-07 + 1 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.2e-07 + 6 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1.21e-07 + 6 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1e-07 + 7 / CACE\{f_sample\} + 0.5 * CACE\{t_track\}] 0 CACE[1.01e-07 + 7 / CACE\{f_sample\} + 0.5 * CACE\{t_track\}] CACE\{vdd\} CACE[5e-08 + 8 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[5.1e-08 + 8 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.11e-07 + 8 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1.12e-07 + 8 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\})"
savecurrent=false}
N 640 -30 640 -60 {lab=slp}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=slp}
N 640 30 640 60 {lab=GND}
C {devices/gnd.sym} 640 60 0 0 {name=l15 lab=GND}
C {devices/vsource.sym} 760 0 0 0 {name=Vtrk
value="pwl(0 0 CACE[1e-07 + 0 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 0 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 0 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 0 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 1 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 1 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 1 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 1 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 2 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 2 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 2 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 2 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 3 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 3 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 3 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 3 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1.5e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1.51e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[2e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[2.01e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[2.5e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[2.51e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[3e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[3.01e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[3.5e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[3.51e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4.01e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[4.2e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[4.21e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4.4e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4.41e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[4.6e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[4.61e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4.8e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[4.81e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[5e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[5.01e-07 + 4 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1e-07 + 6 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 6 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 6 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 6 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 7 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 7 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 7 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 7 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 CACE[1e-07 + 8 / CACE\{f_sample\} + 0 * CACE\{t_track\}] 0 CACE[1.01e-07 + 8 / CACE\{f_sample\} + 0 * CACE\{t_track\}] CACE\{vdd\} CACE[1e-07 + 8 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vdd\} CACE[1.01e-07 + 8 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0)"
savecurrent=false}
N 760 -30 760 -60 {lab=trk}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l16 sig_type=std_logic lab=trk}
N 760 30 760 60 {lab=GND}
C {devices/gnd.sym} 760 60 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 880 0 0 0 {name=Vin
value="pwl(0 CACE\{vin_min\} CACE[2e-07 + 2 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vin_min\} CACE[2.01e-07 + 2 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vin_max\} CACE[2e-07 + 7 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vin_max\} CACE[2.01e-07 + 7 / CACE\{f_sample\} + 1 * CACE\{t_track\}] CACE\{vin_min\})"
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
tran 50p CACE[3.72e-07 + 8 / CACE\{f_sample\} + 1 * CACE\{t_track\}] 0 1e-10
write CACE\{simpath\}/tran.raw
* measurements and invariants in Python (scrim/post.py): see the module's docstring
shell CACE\{root\}/.venv/bin/python CACE\{root\}/scrim/post.py sleep_states CACE\{simpath\}/tran.raw CACE\{DUT_path\} CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data vdd=CACE\{vdd\} f_sample=CACE\{f_sample\} t_track=CACE\{t_track\} temperature=CACE\{temperature\} 
.endc
"}
