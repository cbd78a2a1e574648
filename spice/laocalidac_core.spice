* laocalidac analog core

.include unit_array.spice
.include steer_row.spice

.subckt laocalidac_core vdd vss iref iout en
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

* Reference and bias
xmirror vdd vss iref iref refline bias vcasp en ref_mirror
xbias vdd vss bias vcasp vcasn vsplit en cas_bias

* Dynamic-mirror cells
xarray vdd vss refline vcasn
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15 top16 top17
+ top18 top19 top20 top21 top22 top23 top24 top25 top26 top27 top28 top29 top30 top31 top32
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11
+ sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19 sample20 sample21
+ sample22 sample23 sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31
+ sample32
+ unit_array

* Steering row, its dump strap on vdd
xsteer vdd vss en refline iout vdd nsplit
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15 top16 top17
+ top18 top19 top20 top21 top22 top23 top24 top25 top26 top27 top28 top29 top30 top31 top32
+ sel_out0 sel_out1 sel_out2 sel_out3 sel_out4 sel_out5 sel_out6 sel_out7 sel_out8 sel_out9
+ sel_out10 sel_out11 sel_out12 sel_out13 sel_out14 sel_out15 sel_out16 sel_out17 sel_out18
+ sel_out19 sel_out20 sel_out21 sel_out22 sel_out23 sel_out24 sel_out25 sel_out26 sel_out27
+ sel_out28 sel_out29 sel_out30 sel_out32
+ sel_ref0 sel_ref1 sel_ref2 sel_ref3 sel_ref4 sel_ref5 sel_ref6 sel_ref7 sel_ref8 sel_ref9
+ sel_ref10 sel_ref11 sel_ref12 sel_ref13 sel_ref14 sel_ref15 sel_ref16 sel_ref17 sel_ref18
+ sel_ref19 sel_ref20 sel_ref21 sel_ref22 sel_ref23 sel_ref24 sel_ref25 sel_ref26 sel_ref27
+ sel_ref28 sel_ref29 sel_ref30 sel_ref31 sel_ref32
+ sel_split31 sel_split32
+ steer_row

* Fine splitter, its dump on vdd
xsplit vdd vss nsplit vsplit iout vdd b2 b1 b0 splitter

.ends laocalidac_core
