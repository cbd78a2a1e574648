v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference mirror} -200 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -180 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -180 -180 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -160 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -180 -140 0 0 {name=p4 lab=iref_sense}
C {devices/opin.sym} -180 -120 0 0 {name=p5 lab=refline}
C {devices/opin.sym} -180 -100 0 0 {name=p6 lab=bias}
C {devices/ipin.sym} -180 -80 0 0 {name=p7 lab=vcasp}
C {devices/ipin.sym} -180 -60 0 0 {name=p8 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIN1 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MIN2 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l5 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 120 230 0 1 {name=l6 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 80 200 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MIN3 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l9 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 120 430 0 1 {name=l10 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 80 400 0 0 {name=l11 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MIN4 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l13 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 120 630 0 1 {name=l14 sig_type=std_logic lab=src_in}
C {devices/lab_pin.sym} 80 600 0 0 {name=l15 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 120 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=MCIN L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l17 sig_type=std_logic lab=src_in}
C {devices/lab_pin.sym} 120 830 0 1 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 800 0 0 {name=l19 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 800 0 1 {name=l20 sig_type=std_logic lab=src_in}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MOUT1 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l22 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MOUT2 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l26 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MOUT3 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l30 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l31 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MOUT4 L=20 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l33 sig_type=std_logic lab=out3}
C {devices/lab_pin.sym} 420 630 0 1 {name=l34 sig_type=std_logic lab=src_out}
C {devices/lab_pin.sym} 380 600 0 0 {name=l35 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 600 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MCOUT L=2 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l37 sig_type=std_logic lab=src_out}
C {devices/lab_pin.sym} 420 830 0 1 {name=l38 sig_type=std_logic lab=refline}
C {devices/lab_pin.sym} 380 800 0 0 {name=l39 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l40 sig_type=std_logic lab=src_out}
T {MIN and MOUT: four 40/20 in series, 3200 um2 a side, because the models stop pfet_01v8 at L = 20.2 um.} 60 -120 0 0 0.2 0.2 {}
T {W/L = 0.5 puts them 0.30 V over threshold at slow (gm/I 6.3/V), so the copy sigma is near 0.1%.} 60 -100 0 0 0.2 0.2 {}
T {Low-Vt cascodes 40/2, each in its own well: weak inversion lets refline reach 1.1 V at slow,} 560 780 0 0 0.2 0.2 {}
T {and 80 um2 keeps the offset that moves the pair's Vsd near 1.2 mV.} 560 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MFOL L=0.5 W=80 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l42 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 0 0 0 {name=l43 sig_type=std_logic lab=iref_sense}
C {devices/lab_pin.sym} 720 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Follower 80/0.5 low-Vt: the pair's gate sits about 0.52 V below the pin.} 760 40 0 0 0.2 0.2 {}
T {iref_sense is the follower's gate, tied to iref at the top level. It is a port of its own so that a bench can break the loop there.} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CPIN1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 1 {name=l48 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 400 0 0 {name=CPIN2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l50 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 400 0 0 {name=CPIN3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l52 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1340 430 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 400 0 0 {name=CPIN4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 370 0 1 {name=l54 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1460 430 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 400 0 0 {name=CPIN5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l56 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=CPIN6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l59 sig_type=std_logic lab=vss}
T {Six 30 x 30 um MIM, 11 pF on iref, the loop's dominant pole. The 80 um channel of the pair} 1060 460 0 0 0.2 0.2 {}
T {lags by tens of degrees above 100 kHz, so the crossover is kept near 120 kHz.} 1060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MBIAS L=20 W=0.71 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 530 0 1 {name=l61 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 680 500 0 0 {name=l62 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 720 500 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {Bias copy 0.71/20 on the shifted gate, 0.23 to 0.25 uA for cas_bias.} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MENP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l65 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l66 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MENN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l68 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l69 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MENP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l73 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l74 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MENN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l76 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l77 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l79 sig_type=std_logic lab=vss}
T {Local inverters from en, 1/0.5 to keep their leakage low at 105 C.} 1060 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MTAIL L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l80 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 680 300 0 0 {name=l81 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 720 330 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPGATE L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l85 sig_type=std_logic lab=en_on}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l86 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {MPGATE holds the pair gate at vdd in shutdown, so both sides and the bias copy are off.} 1160 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MCLAMP L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l88 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l89 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l91 sig_type=std_logic lab=vss}
T {MCLAMP 1/8 holds iref at vss in shutdown against the external sink, so the pin never falls below vss.} 1160 200 0 0 0.2 0.2 {}
T {It is long so that its leakage stays far below 0.02% of I_REF at fast while en is high.} 1160 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MDETEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l93 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l94 sig_type=std_logic lab=det_source}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MDET L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l96 sig_type=std_logic lab=det_source}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l97 sig_type=std_logic lab=iref_sense}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l98 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l99 sig_type=std_logic lab=det_source}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MDETOFF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l104 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l105 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MSENSE L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l108 sig_type=std_logic lab=det_source}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l109 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l110 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l111 sig_type=std_logic lab=det_source}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MTD L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l100 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l101 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MCAP L=20 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l46 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {MCAP, 80/20 pfet with its gate on iref under the MIM, adds 3.8 pF (slow) to 6.8 pF (fast). The tail raises the loop gain about 1.3 times, and MCAP brings the crossover back to 98 to 122 kHz.} 1160 600 0 0 0.2 0.2 {}
T {Tail 20/1, a 1:10 copy of MTD, so it carries ten times what MSENSE senses of the pair current, 9.2 to 9.7 uA at the three corners.} 760 300 0 0 0.2 0.2 {}
T {Without I_REF the pin rises to vdd, the follower pulls the pair gate up and the tail falls with the pair current, so nothing is drawn.} 760 320 0 0 0.2 0.2 {}
T {The follower gm outweighs the tail feedback about five times, because both run in weak inversion.} 760 340 0 0 0.2 0.2 {}
T {MSENSE, 4/20 on the pair gate, senses 0.85 to 0.89 uA of the pair current into the diode MTD, 2/1.} 1560 -280 0 0 0.2 0.2 {}
T {MDET, 0.42/8 on the pin, adds start-up current into MTD while the pin sits low, as at power-up and wake-up, and 2 to 21 nA in operation.} 1560 -260 0 0 0.2 0.2 {}
T {MDETOFF empties det in shutdown.} 1560 -240 0 0 0.2 0.2 {}
