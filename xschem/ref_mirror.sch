v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MIN L=20 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 sig_type=std_logic lab=src_in}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MCIN L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l5 sig_type=std_logic lab=src_in}
C {devices/lab_pin.sym} 80 120 0 0 {name=l6 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 120 150 0 1 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MOUT L=20 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=src_out}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=MCOUT L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l13 sig_type=std_logic lab=src_out}
C {devices/lab_pin.sym} 380 120 0 0 {name=l14 sig_type=std_logic lab=vcasp}
C {devices/lab_pin.sym} 420 150 0 1 {name=l15 sig_type=std_logic lab=refline}
C {devices/lab_pin.sym} 420 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MBIAS L=20 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -200 60 0 0 {name=p3 lab=refline}
C {devices/opin.sym} -200 90 0 0 {name=p4 lab=bias}
C {devices/ipin.sym} -200 120 0 0 {name=p5 lab=vcasp}
T {MIN and MOUT: 2000 um2 each, since their copy error enters every unit.
Vsg is 1.24 V at ss, -40 C, so iref stays near 0.38 V. The kit bins stop at L = 20.} 60 -120 0 0 0.2 0.2 {}
T {Wide cascodes run in weak inversion, so refline
reaches 1.25 V at 1.62 V with both devices saturated.} 60 200 0 0 0.2 0.2 {}
T {Uncascoded eighth-current copy for cas_bias.
Its gate on iref starts the bias loop.} 660 60 0 0 0.2 0.2 {}
