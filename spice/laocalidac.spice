* laocalidac top level

.include laocalidac_core.spice
.include laocalidac_seq.spice

.subckt laocalidac vdd vss iref iout clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0

* Analog core
xcore vdd vss iref iout en
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11
+ sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19 sample20 sample21
+ sample22 sample23 sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31
+ sample32
+ sel_out0 sel_out1 sel_out2 sel_out3 sel_out4 sel_out5 sel_out6 sel_out7 sel_out8 sel_out9
+ sel_out10 sel_out11 sel_out12 sel_out13 sel_out14 sel_out15 sel_out16 sel_out17 sel_out18
+ sel_out19 sel_out20 sel_out21 sel_out22 sel_out23 sel_out24 sel_out25 sel_out26 sel_out27
+ sel_out28 sel_out29 sel_out30 sel_out32
+ sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6 sel_ref7 sel_ref8 sel_ref9
+ sel_ref10 sel_ref11 sel_ref12 sel_ref13 sel_ref14 sel_ref15 sel_ref16 sel_ref17 sel_ref18
+ sel_ref19 sel_ref20 sel_ref21 sel_ref22 sel_ref23 sel_ref24 sel_ref25 sel_ref26 sel_ref27
+ sel_ref28 sel_ref29 sel_ref30 sel_ref31 sel_ref32
+ sel_split31 sel_split32 b2 b1 b0
+ laocalidac_core

* Sequencer
xseq vdd vss clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11
+ sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19 sample20 sample21 sample22
+ sample23 sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31 sample32
+ sel_out0 sel_out1 sel_out2 sel_out3 sel_out4 sel_out5 sel_out6 sel_out7 sel_out8 sel_out9 sel_out10
+ sel_out11 sel_out12 sel_out13 sel_out14 sel_out15 sel_out16 sel_out17 sel_out18 sel_out19 sel_out20
+ sel_out21 sel_out22 sel_out23 sel_out24 sel_out25 sel_out26 sel_out27 sel_out28 sel_out29 sel_out30
+ sel_out31 sel_out32
+ sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6 sel_ref7 sel_ref8 sel_ref9 sel_ref10
+ sel_ref11 sel_ref12 sel_ref13 sel_ref14 sel_ref15 sel_ref16 sel_ref17 sel_ref18 sel_ref19 sel_ref20
+ sel_ref21 sel_ref22 sel_ref23 sel_ref24 sel_ref25 sel_ref26 sel_ref27 sel_ref28 sel_ref29 sel_ref30
+ sel_ref31 sel_ref32
+ sel_split0 sel_split1 sel_split2 sel_split3 sel_split4 sel_split5 sel_split6 sel_split7 sel_split8
+ sel_split9 sel_split10 sel_split11 sel_split12 sel_split13 sel_split14 sel_split15 sel_split16
+ sel_split17 sel_split18 sel_split19 sel_split20 sel_split21 sel_split22 sel_split23 sel_split24
+ sel_split25 sel_split26 sel_split27 sel_split28 sel_split29 sel_split30 sel_split31 sel_split32
+ b2 b1 b0
+ laocalidac_seq_cosim

* Runs from the core's pins to the sequencer
* The sequencer's bridges drive ideal edges, so the runs from its block to the
* core's digital pins carry no load here. sel_out31 and sel_split0 to
* sel_split30 have no pin on the core and stay open.

.ends laocalidac
