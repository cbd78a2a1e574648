v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MNREF L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l1 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 80 300 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNCASP L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l5 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPCASP L=20 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l10 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 320 130 0 1 {name=l11 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 320 100 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=MNMIR L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 1 {name=l13 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 80 500 0 0 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 120 530 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPMIR L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l18 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 120 430 0 1 {name=l19 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 120 400 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 550 100 0 0 {name=MPCASN L=4 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 70 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 530 100 0 0 {name=l22 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 570 130 0 1 {name=l23 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 570 100 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 220 0 0 {name=MCASN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 190 0 1 {name=l25 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 530 220 0 0 {name=l26 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 570 250 0 1 {name=l27 sig_type=std_logic lab=tap_casn}
C {devices/lab_pin.sym} 570 220 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 340 0 0 {name=MRCASN L=13.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 310 0 1 {name=l29 sig_type=std_logic lab=tap_casn}
C {devices/lab_pin.sym} 530 340 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 570 370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 570 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPSPLIT L=4 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l34 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 820 130 0 1 {name=l35 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 820 100 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MSPLIT L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 1 {name=l37 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 780 220 0 0 {name=l38 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 820 250 0 1 {name=l39 sig_type=std_logic lab=tap_split}
C {devices/lab_pin.sym} 820 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MRSPLIT1 L=9.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 0 1 {name=l41 sig_type=std_logic lab=tap_split}
C {devices/lab_pin.sym} 780 340 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 370 0 1 {name=l43 sig_type=std_logic lab=mid_split}
C {devices/lab_pin.sym} 820 340 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=MRSPLIT2 L=9.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l45 sig_type=std_logic lab=mid_split}
C {devices/lab_pin.sym} 780 460 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 490 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 460 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=bias}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=vcasp}
C {devices/opin.sym} -200 120 0 0 {name=p5 lab=vcasn}
C {devices/opin.sym} -200 150 0 0 {name=p6 lab=vsplit}
C {devices/ipin.sym} -200 180 0 0 {name=p7 lab=en}
T {MCASN, 1/0.5 at 2 uA, needs more Vgs than the unit's 4/1 cascode, so the memory device sits above tap_casn (row bias_headroom).} 600 180 0 0 0.2 0.2 {}
T {MRCASN and MRSPLIT are triode resistors with the gate on vdd. Mobility and supply
move together across the corners, so tap_casn stays near 0.3 V and tap_split near 0.48 V.} 600 400 0 0 0.2 0.2 {}
T {MSPLIT runs at twice the splitter's current density.
The eight splitter devices then sit with nsplit close to tap_split.} 850 180 0 0 0.2 0.2 {}
T {MPCASP replicates the low-Vt cascodes in strong inversion, 0.7/20 at the bias current.
Its overdrive follows the pair's with mobility, so the pair's Vsd runs 0.41 V (slow) to 0.60 V (fast),
0.14 V or more above the Vdsat of the stack's last device.} 160 20 0 0 0.2 0.2 {}
T {MPCASN and MPSPLIT are low-overdrive copies, so MPSPLIT stays
saturated with vsplit 0.29 V below vdd.} 160 560 0 0 0.2 0.2 {}
T {MNREF and MNMIR, 2/4: mirror of the 0.25 uA bias current, kept small since only vcasp and the replicas hang on it.} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MENP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l101 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l102 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MENN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l104 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l105 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MENP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l109 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l110 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MENN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l112 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l113 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l115 sig_type=std_logic lab=vss}
T {Local inverters from en, 1/0.5 to keep their leakage low at 105 C.} 1060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MOFFCASP L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l117 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l118 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MOFFCASN L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l120 sig_type=std_logic lab=vcasn}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l121 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 640 0 0 {name=MOFFSPLIT L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l124 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l125 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l127 sig_type=std_logic lab=vss}
T {Shutdown pulls 0.42/1: vcasp to vdd, vcasn and vsplit to vss, so every unit cascode and splitter device is off.} 1160 400 0 0 0.2 0.2 {}
T {Small and long, because their leakage loads the bias lines while en is high.} 1160 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MOFFMIR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l129 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l130 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {MOFFMIR pulls pmir to vdd in shutdown. Left to its own diode, pmir rises in weak inversion and its sixteen copies
draw a current that falls only as 1/t, about 1 uA 2 us after en falls.} 1160 800 0 0 0.2 0.2 {}
