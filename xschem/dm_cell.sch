v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dynamic-mirror unit cell} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=refline}
C {devices/iopin.sym} -180 -140 0 0 {name=p4 lab=top}
C {devices/ipin.sym} -180 -120 0 0 {name=p5 lab=vcasn}
C {devices/ipin.sym} -180 -100 0 0 {name=p6 lab=sample}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {M1 memory, 1/2: 0.15 to 0.2 V overdrive at 2 uA, gm/I near 10/V} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {M2 cascode, 4/1: its gain keeps the read level off the held current, and its low Vgs lifts M1 out of triode at fast and cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 200 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 170 0 1 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -200 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Ch 15.8 x 15.8 um: 0.5 pF sets settling and injection} -160 240 0 0 0.2 0.2 {}
T {Each S1 half shares its hold-side diffusion with its dummy, so the dummy carries only its outer junction.} 400 -120 0 0 0.2 0.2 {}
T {Junction leakage on hold at 105 C sets droop, so keep the S1 NMOS narrow.} 400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0.2436" ps="2.2600" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=refline}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {S1 NMOS 0.84/0.15: narrow for hold-node leakage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="0" ps="0" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {S1 NMOS dummy, half width, one side shared with M3} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M5 L=0.35 W=0.84 nf=1 mult=1 ad="0.2436" pd="2.2600" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l25 sig_type=std_logic lab=refline}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {S1 PMOS 0.84/0.35: conducts when refline is near 0.9 V} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="0" pd="0" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l31 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {S1 PMOS dummy, half width, one side shared with M5} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum inverters drive S1 and dummies} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=smp_b}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=vss}
