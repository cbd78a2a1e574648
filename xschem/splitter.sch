v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary splitter} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=nsplit}
C {devices/ipin.sym} -180 -140 0 0 {name=p4 lab=vsplit}
C {devices/iopin.sym} -180 -120 0 0 {name=p5 lab=iout}
C {devices/iopin.sym} -180 -100 0 0 {name=p6 lab=dump}
C {devices/ipin.sym} -180 -80 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} -180 -60 0 0 {name=p8 lab=b1}
C {devices/ipin.sym} -180 -40 0 0 {name=p9 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MU1 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 20 330 0 1 {name=l12 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=vss}
T {unit 1/8: long for matching, each its own mismatch draw} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 300 0 0 {name=MU2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 270 0 1 {name=l14 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 130 300 0 0 {name=l15 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 170 330 0 1 {name=l16 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 170 300 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MU3 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l18 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 280 300 0 0 {name=l19 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 320 330 0 1 {name=l20 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 320 300 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MU4 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 1 {name=l22 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 430 300 0 0 {name=l23 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 470 330 0 1 {name=l24 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 470 300 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MU5 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 620 330 0 1 {name=l28 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 620 300 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MU6 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 1 {name=l30 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 730 300 0 0 {name=l31 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 770 330 0 1 {name=l32 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 770 300 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MU7 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l34 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 880 300 0 0 {name=l35 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 920 330 0 1 {name=l36 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 920 300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=MU8 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 270 0 1 {name=l38 sig_type=std_logic lab=drem}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l39 sig_type=std_logic lab=vsplit}
C {devices/lab_pin.sym} 1070 330 0 1 {name=l40 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 1070 300 0 1 {name=l41 sig_type=std_logic lab=vss}
T {Switch width follows branch current to give every unit the same drain voltage.} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MO_b2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l42 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l43 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l44 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 0 0 1 {name=l45 sig_type=std_logic lab=vss}
T {4/0.5: saturated, cascodes the branch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=MD_b2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l46 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 130 0 0 0 {name=l47 sig_type=std_logic lab=b2_b}
C {devices/lab_pin.sym} 170 30 0 1 {name=l48 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 170 0 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP_b2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l51 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l52 sig_type=std_logic lab=b2_b}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {minimum inverter} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN_b2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l54 sig_type=std_logic lab=b2_b}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l55 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MO_b1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l58 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 430 0 0 0 {name=l59 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 470 30 0 1 {name=l60 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 470 0 0 1 {name=l61 sig_type=std_logic lab=vss}
T {2/0.5: saturated, cascodes the branch} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MD_b1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l62 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 0 0 0 {name=l63 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l64 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MP_b1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l67 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l68 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=MN_b1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -130 0 1 {name=l70 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l71 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 770 -70 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MO_b0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l74 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} 880 0 0 0 {name=l75 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l76 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l77 sig_type=std_logic lab=vss}
T {1/0.5: saturated, cascodes the branch} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MD_b0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -30 0 1 {name=l78 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1030 0 0 0 {name=l79 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 1070 30 0 1 {name=l80 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1070 0 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP_b0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l83 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l84 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN_b0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l86 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l87 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l89 sig_type=std_logic lab=vss}
T {Always-on remainder switch, so the remainder unit sees the same drain voltage.} 1350 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l90 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l92 sig_type=std_logic lab=drem}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l93 sig_type=std_logic lab=vss}
T {matches the unit branch switch} 1410 40 0 0 0.2 0.2 {}
