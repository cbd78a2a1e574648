v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steering switches} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=top}
C {devices/iopin.sym} -180 -140 0 0 {name=p4 lab=refline}
C {devices/iopin.sym} -180 -120 0 0 {name=p5 lab=iout}
C {devices/iopin.sym} -180 -100 0 0 {name=p6 lab=dump}
C {devices/iopin.sym} -180 -80 0 0 {name=p7 lab=nsplit}
C {devices/ipin.sym} -180 -60 0 0 {name=p8 lab=sel_out}
C {devices/ipin.sym} -180 -40 0 0 {name=p9 lab=sel_ref}
C {devices/ipin.sym} -180 -20 0 0 {name=p10 lab=sel_split}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS_out L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=iout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=g_out}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {1/0.5: saturated at 2 uA, second cascode} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=MS_ref L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l15 sig_type=std_logic lab=refline}
C {devices/lab_pin.sym} 230 0 0 0 {name=l16 sig_type=std_logic lab=g_ref}
C {devices/lab_pin.sym} 270 30 0 1 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 270 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS_split L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=nsplit}
C {devices/lab_pin.sym} 480 0 0 0 {name=l20 sig_type=std_logic lab=g_split}
C {devices/lab_pin.sym} 520 30 0 1 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 520 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MS_dump L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l23 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 730 0 0 0 {name=l24 sig_type=std_logic lab=g_dump}
C {devices/lab_pin.sym} 770 30 0 1 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 770 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {A long first-stage PMOS delays only the falling edge of each gate by 2 to 5 ns,} 0 200 0 0 0.2 0.2 {}
T {so the outgoing switch stays on until the incoming one conducts.} 0 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP1_out L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=sel_out}
C {devices/lab_pin.sym} 20 330 0 1 {name=l29 sig_type=std_logic lab=sel_out_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {0.42/8: slow rise sets the turn-off delay} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN1_out L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l31 sig_type=std_logic lab=sel_out_b}
C {devices/lab_pin.sym} -20 500 0 0 {name=l32 sig_type=std_logic lab=sel_out}
C {devices/lab_pin.sym} 20 530 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum size elsewhere} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 300 0 0 {name=MP2_out L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 300 0 0 {name=l36 sig_type=std_logic lab=sel_out_b}
C {devices/lab_pin.sym} 140 330 0 1 {name=l37 sig_type=std_logic lab=g_out}
C {devices/lab_pin.sym} 140 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {0.84/0.15: fast turn-on} 180 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 500 0 0 {name=MN2_out L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 470 0 1 {name=l39 sig_type=std_logic lab=g_out}
C {devices/lab_pin.sym} 100 500 0 0 {name=l40 sig_type=std_logic lab=sel_out_b}
C {devices/lab_pin.sym} 140 530 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 500 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP1_ref L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l44 sig_type=std_logic lab=sel_ref}
C {devices/lab_pin.sym} 320 330 0 1 {name=l45 sig_type=std_logic lab=sel_ref_b}
C {devices/lab_pin.sym} 320 300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MN1_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l47 sig_type=std_logic lab=sel_ref_b}
C {devices/lab_pin.sym} 280 500 0 0 {name=l48 sig_type=std_logic lab=sel_ref}
C {devices/lab_pin.sym} 320 530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MP2_ref L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 300 0 0 {name=l52 sig_type=std_logic lab=sel_ref_b}
C {devices/lab_pin.sym} 440 330 0 1 {name=l53 sig_type=std_logic lab=g_ref}
C {devices/lab_pin.sym} 440 300 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=MN2_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=g_ref}
C {devices/lab_pin.sym} 400 500 0 0 {name=l56 sig_type=std_logic lab=sel_ref_b}
C {devices/lab_pin.sym} 440 530 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 500 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP1_split L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l60 sig_type=std_logic lab=sel_split}
C {devices/lab_pin.sym} 620 330 0 1 {name=l61 sig_type=std_logic lab=sel_split_b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN1_split L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l63 sig_type=std_logic lab=sel_split_b}
C {devices/lab_pin.sym} 580 500 0 0 {name=l64 sig_type=std_logic lab=sel_split}
C {devices/lab_pin.sym} 620 530 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MP2_split L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 300 0 0 {name=l68 sig_type=std_logic lab=sel_split_b}
C {devices/lab_pin.sym} 740 330 0 1 {name=l69 sig_type=std_logic lab=g_split}
C {devices/lab_pin.sym} 740 300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 500 0 0 {name=MN2_split L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l71 sig_type=std_logic lab=g_split}
C {devices/lab_pin.sym} 700 500 0 0 {name=l72 sig_type=std_logic lab=sel_split_b}
C {devices/lab_pin.sym} 740 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 500 0 1 {name=l74 sig_type=std_logic lab=vss}
T {Dump gate: NOR of the undelayed selects, then the same slow-fall buffer.} 1000 200 0 0 0.2 0.2 {}
T {Long NOR inputs would couple the select edges onto the dump gate and lift top.} 1000 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP_nor1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l76 sig_type=std_logic lab=sel_out}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l77 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {series PMOS 0.84/0.15: fast dump turn-on} 1060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP_nor2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l79 sig_type=std_logic lab=nor1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l80 sig_type=std_logic lab=sel_ref}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l81 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MP_nor3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l83 sig_type=std_logic lab=nor2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l84 sig_type=std_logic lab=sel_split}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l85 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MN_nor1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l87 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l88 sig_type=std_logic lab=sel_out}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {minimum NOR inputs} 1360 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 600 0 0 {name=MN_nor2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 570 0 1 {name=l91 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1430 600 0 0 {name=l92 sig_type=std_logic lab=sel_ref}
C {devices/lab_pin.sym} 1470 630 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 600 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN_nor3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l95 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l96 sig_type=std_logic lab=sel_split}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MP1_dump L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l100 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l101 sig_type=std_logic lab=idle_b}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {0.42/8: delays dump turn-off} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MN1_dump L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l103 sig_type=std_logic lab=idle_b}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l104 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 300 0 0 {name=MP2_dump L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 300 0 0 {name=l108 sig_type=std_logic lab=idle_b}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l109 sig_type=std_logic lab=g_dump}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 500 0 0 {name=MN2_dump L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 470 0 1 {name=l111 sig_type=std_logic lab=g_dump}
C {devices/lab_pin.sym} 1900 500 0 0 {name=l112 sig_type=std_logic lab=idle_b}
C {devices/lab_pin.sym} 1940 530 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 500 0 1 {name=l114 sig_type=std_logic lab=vss}
