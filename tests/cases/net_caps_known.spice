* Known wiring capacitance: refline 10 fF to vss, 2.5 fF to iout and 0.5 fF to bias; iout 2.5 fF and 20 fF
.subckt known vdd vss refline iout
Cw0 refline vss 1e-14
Cw1 iout refline
+ 2.5f
Cw2 iout vss 2e-14
Cw3 bias refline 0.5f
M1 iout bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XC1 refline vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
