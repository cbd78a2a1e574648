* laocalidac_seq co-simulation subcircuit
* Written by make_laocalidac_seq.tcl beside this file. Edit that script, not this file.
* The deck must define .param vdd, the supply voltage, and copy
* build/rtl/laocalidac_seq.vvp (top laocalidac_seq_cosim) into its run folder
* before the analysis. ngspice lowercases the .model line, quoted strings too,
* so an absolute path with capitals would not be found.

.subckt laocalidac_seq_cosim vdd vss clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8
+ sample9 sample10 sample11 sample12 sample13 sample14 sample15 sample16
+ sample17 sample18 sample19 sample20 sample21 sample22 sample23 sample24
+ sample25 sample26 sample27 sample28 sample29 sample30 sample31 sample32
+ sel_out0 sel_out1 sel_out2 sel_out3 sel_out4 sel_out5 sel_out6 sel_out7
+ sel_out8 sel_out9 sel_out10 sel_out11 sel_out12 sel_out13 sel_out14 sel_out15
+ sel_out16 sel_out17 sel_out18 sel_out19 sel_out20 sel_out21 sel_out22
+ sel_out23 sel_out24 sel_out25 sel_out26 sel_out27 sel_out28 sel_out29
+ sel_out30 sel_out31 sel_out32 sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4
+ sel_ref5 sel_ref6 sel_ref7 sel_ref8 sel_ref9 sel_ref10 sel_ref11 sel_ref12
+ sel_ref13 sel_ref14 sel_ref15 sel_ref16 sel_ref17 sel_ref18 sel_ref19
+ sel_ref20 sel_ref21 sel_ref22 sel_ref23 sel_ref24 sel_ref25 sel_ref26
+ sel_ref27 sel_ref28 sel_ref29 sel_ref30 sel_ref31 sel_ref32 sel_split0
+ sel_split1 sel_split2 sel_split3 sel_split4 sel_split5 sel_split6 sel_split7
+ sel_split8 sel_split9 sel_split10 sel_split11 sel_split12 sel_split13
+ sel_split14 sel_split15 sel_split16 sel_split17 sel_split18 sel_split19
+ sel_split20 sel_split21 sel_split22 sel_split23 sel_split24 sel_split25
+ sel_split26 sel_split27 sel_split28 sel_split29 sel_split30 sel_split31
+ sel_split32 b2 b1 b0

* Input bridges
* One threshold at half the supply, because a band between two thresholds
* gives x, and a clock passing 0-x-1 makes two rising edges in Verilog.
ainput
+ [ %vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(slew1 vss) %vd(slew0 vss)
+ %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) ]
+ [ d_clk d_rst_n d_en d_slew1 d_slew0 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 ] seq_input
.model seq_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Sequencer in Icarus
aseq [ d_clk d_rst_n d_en d_slew1 d_slew0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ [ d_sample32 d_sample31 d_sample30 d_sample29 d_sample28 d_sample27
+ d_sample26 d_sample25 d_sample24 d_sample23 d_sample22 d_sample21 d_sample20
+ d_sample19 d_sample18 d_sample17 d_sample16 d_sample15 d_sample14 d_sample13
+ d_sample12 d_sample11 d_sample10 d_sample9 d_sample8 d_sample7 d_sample6
+ d_sample5 d_sample4 d_sample3 d_sample2 d_sample1 d_sample0 d_sel_out32
+ d_sel_out31 d_sel_out30 d_sel_out29 d_sel_out28 d_sel_out27 d_sel_out26
+ d_sel_out25 d_sel_out24 d_sel_out23 d_sel_out22 d_sel_out21 d_sel_out20
+ d_sel_out19 d_sel_out18 d_sel_out17 d_sel_out16 d_sel_out15 d_sel_out14
+ d_sel_out13 d_sel_out12 d_sel_out11 d_sel_out10 d_sel_out9 d_sel_out8
+ d_sel_out7 d_sel_out6 d_sel_out5 d_sel_out4 d_sel_out3 d_sel_out2 d_sel_out1
+ d_sel_out0 d_sel_ref32 d_sel_ref31 d_sel_ref30 d_sel_ref29 d_sel_ref28
+ d_sel_ref27 d_sel_ref26 d_sel_ref25 d_sel_ref24 d_sel_ref23 d_sel_ref22
+ d_sel_ref21 d_sel_ref20 d_sel_ref19 d_sel_ref18 d_sel_ref17 d_sel_ref16
+ d_sel_ref15 d_sel_ref14 d_sel_ref13 d_sel_ref12 d_sel_ref11 d_sel_ref10
+ d_sel_ref9 d_sel_ref8 d_sel_ref7 d_sel_ref6 d_sel_ref5 d_sel_ref4 d_sel_ref3
+ d_sel_ref2 d_sel_ref1 d_sel_ref0 d_sel_split32 d_sel_split31 d_sel_split30
+ d_sel_split29 d_sel_split28 d_sel_split27 d_sel_split26 d_sel_split25
+ d_sel_split24 d_sel_split23 d_sel_split22 d_sel_split21 d_sel_split20
+ d_sel_split19 d_sel_split18 d_sel_split17 d_sel_split16 d_sel_split15
+ d_sel_split14 d_sel_split13 d_sel_split12 d_sel_split11 d_sel_split10
+ d_sel_split9 d_sel_split8 d_sel_split7 d_sel_split6 d_sel_split5 d_sel_split4
+ d_sel_split3 d_sel_split2 d_sel_split1 d_sel_split0 d_b2 d_b1 d_b0 ]
+ seq_logic
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["laocalidac_seq.vvp"] delay=1n

* Output bridges
* Outputs are driven from node 0, because ngspice 45 crashes on a
* differential dac_bridge output. vss must be node 0 in the deck.
aoutput
+ [ d_sample32 d_sample31 d_sample30 d_sample29 d_sample28 d_sample27
+ d_sample26 d_sample25 d_sample24 d_sample23 d_sample22 d_sample21 d_sample20
+ d_sample19 d_sample18 d_sample17 d_sample16 d_sample15 d_sample14 d_sample13
+ d_sample12 d_sample11 d_sample10 d_sample9 d_sample8 d_sample7 d_sample6
+ d_sample5 d_sample4 d_sample3 d_sample2 d_sample1 d_sample0 d_sel_out32
+ d_sel_out31 d_sel_out30 d_sel_out29 d_sel_out28 d_sel_out27 d_sel_out26
+ d_sel_out25 d_sel_out24 d_sel_out23 d_sel_out22 d_sel_out21 d_sel_out20
+ d_sel_out19 d_sel_out18 d_sel_out17 d_sel_out16 d_sel_out15 d_sel_out14
+ d_sel_out13 d_sel_out12 d_sel_out11 d_sel_out10 d_sel_out9 d_sel_out8
+ d_sel_out7 d_sel_out6 d_sel_out5 d_sel_out4 d_sel_out3 d_sel_out2 d_sel_out1
+ d_sel_out0 d_sel_ref32 d_sel_ref31 d_sel_ref30 d_sel_ref29 d_sel_ref28
+ d_sel_ref27 d_sel_ref26 d_sel_ref25 d_sel_ref24 d_sel_ref23 d_sel_ref22
+ d_sel_ref21 d_sel_ref20 d_sel_ref19 d_sel_ref18 d_sel_ref17 d_sel_ref16
+ d_sel_ref15 d_sel_ref14 d_sel_ref13 d_sel_ref12 d_sel_ref11 d_sel_ref10
+ d_sel_ref9 d_sel_ref8 d_sel_ref7 d_sel_ref6 d_sel_ref5 d_sel_ref4 d_sel_ref3
+ d_sel_ref2 d_sel_ref1 d_sel_ref0 d_sel_split32 d_sel_split31 d_sel_split30
+ d_sel_split29 d_sel_split28 d_sel_split27 d_sel_split26 d_sel_split25
+ d_sel_split24 d_sel_split23 d_sel_split22 d_sel_split21 d_sel_split20
+ d_sel_split19 d_sel_split18 d_sel_split17 d_sel_split16 d_sel_split15
+ d_sel_split14 d_sel_split13 d_sel_split12 d_sel_split11 d_sel_split10
+ d_sel_split9 d_sel_split8 d_sel_split7 d_sel_split6 d_sel_split5 d_sel_split4
+ d_sel_split3 d_sel_split2 d_sel_split1 d_sel_split0 d_b2 d_b1 d_b0 ]
+ [ sample32 sample31 sample30 sample29 sample28 sample27 sample26 sample25
+ sample24 sample23 sample22 sample21 sample20 sample19 sample18 sample17
+ sample16 sample15 sample14 sample13 sample12 sample11 sample10 sample9
+ sample8 sample7 sample6 sample5 sample4 sample3 sample2 sample1 sample0
+ sel_out32 sel_out31 sel_out30 sel_out29 sel_out28 sel_out27 sel_out26
+ sel_out25 sel_out24 sel_out23 sel_out22 sel_out21 sel_out20 sel_out19
+ sel_out18 sel_out17 sel_out16 sel_out15 sel_out14 sel_out13 sel_out12
+ sel_out11 sel_out10 sel_out9 sel_out8 sel_out7 sel_out6 sel_out5 sel_out4
+ sel_out3 sel_out2 sel_out1 sel_out0 sel_ref32 sel_ref31 sel_ref30 sel_ref29
+ sel_ref28 sel_ref27 sel_ref26 sel_ref25 sel_ref24 sel_ref23 sel_ref22
+ sel_ref21 sel_ref20 sel_ref19 sel_ref18 sel_ref17 sel_ref16 sel_ref15
+ sel_ref14 sel_ref13 sel_ref12 sel_ref11 sel_ref10 sel_ref9 sel_ref8 sel_ref7
+ sel_ref6 sel_ref5 sel_ref4 sel_ref3 sel_ref2 sel_ref1 sel_ref0 sel_split32
+ sel_split31 sel_split30 sel_split29 sel_split28 sel_split27 sel_split26
+ sel_split25 sel_split24 sel_split23 sel_split22 sel_split21 sel_split20
+ sel_split19 sel_split18 sel_split17 sel_split16 sel_split15 sel_split14
+ sel_split13 sel_split12 sel_split11 sel_split10 sel_split9 sel_split8
+ sel_split7 sel_split6 sel_split5 sel_split4 sel_split3 sel_split2 sel_split1
+ sel_split0 b2 b1 b0 ] seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
.ends laocalidac_seq_cosim
