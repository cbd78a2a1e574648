* laocalidac top level

.include unit_array.spice
.include laocalidac_seq.spice

.subckt laocalidac vdd vss iref iout clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0

* Reference and bias
xmirror vdd vss iref iref refline bias vcasp en ref_mirror
xbias vdd vss bias vcasp vcasn vsplit en cas_bias

* Dynamic-mirror cells
xarray vdd vss refline vcasn
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15
+ top16 top17 top18 top19 top20 top21 top22 top23 top24 top25 top26 top27 top28 top29 top30 top31 top32
+ sample0 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 sample9 sample10 sample11
+ sample12 sample13 sample14 sample15 sample16 sample17 sample18 sample19 sample20 sample21 sample22
+ sample23 sample24 sample25 sample26 sample27 sample28 sample29 sample30 sample31 sample32
+ unit_array

* Steering supply, cut in shutdown
* The drivers of the 33 steering cells leak about 0.23 uA each at fast with
* every select low, so their rail goes through a header that en opens.
xen_inv_p en_n en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_n en_n en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_header vdd_steer en_n vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Decouple the switched rail
* Every select edge draws its driver's current through the header, so 1 pF
* of MIM holds vdd_steer, which sets the on-switches' gate level.
xsteer_decap vdd_steer vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* Steering, units 0 to 30
* Their split switch is never used, so its gate is tied low and its drain sits on dump.
xsteer0 vdd_steer vss top0 refline iout dump dump sel_out0 sel_ref0 vss steer_cell
xsteer1 vdd_steer vss top1 refline iout dump dump sel_out1 sel_ref1 vss steer_cell
xsteer2 vdd_steer vss top2 refline iout dump dump sel_out2 sel_ref2 vss steer_cell
xsteer3 vdd_steer vss top3 refline iout dump dump sel_out3 sel_ref3 vss steer_cell
xsteer4 vdd_steer vss top4 refline iout dump dump sel_out4 sel_ref4 vss steer_cell
xsteer5 vdd_steer vss top5 refline iout dump dump sel_out5 sel_ref5 vss steer_cell
xsteer6 vdd_steer vss top6 refline iout dump dump sel_out6 sel_ref6 vss steer_cell
xsteer7 vdd_steer vss top7 refline iout dump dump sel_out7 sel_ref7 vss steer_cell
xsteer8 vdd_steer vss top8 refline iout dump dump sel_out8 sel_ref8 vss steer_cell
xsteer9 vdd_steer vss top9 refline iout dump dump sel_out9 sel_ref9 vss steer_cell
xsteer10 vdd_steer vss top10 refline iout dump dump sel_out10 sel_ref10 vss steer_cell
xsteer11 vdd_steer vss top11 refline iout dump dump sel_out11 sel_ref11 vss steer_cell
xsteer12 vdd_steer vss top12 refline iout dump dump sel_out12 sel_ref12 vss steer_cell
xsteer13 vdd_steer vss top13 refline iout dump dump sel_out13 sel_ref13 vss steer_cell
xsteer14 vdd_steer vss top14 refline iout dump dump sel_out14 sel_ref14 vss steer_cell
xsteer15 vdd_steer vss top15 refline iout dump dump sel_out15 sel_ref15 vss steer_cell
xsteer16 vdd_steer vss top16 refline iout dump dump sel_out16 sel_ref16 vss steer_cell
xsteer17 vdd_steer vss top17 refline iout dump dump sel_out17 sel_ref17 vss steer_cell
xsteer18 vdd_steer vss top18 refline iout dump dump sel_out18 sel_ref18 vss steer_cell
xsteer19 vdd_steer vss top19 refline iout dump dump sel_out19 sel_ref19 vss steer_cell
xsteer20 vdd_steer vss top20 refline iout dump dump sel_out20 sel_ref20 vss steer_cell
xsteer21 vdd_steer vss top21 refline iout dump dump sel_out21 sel_ref21 vss steer_cell
xsteer22 vdd_steer vss top22 refline iout dump dump sel_out22 sel_ref22 vss steer_cell
xsteer23 vdd_steer vss top23 refline iout dump dump sel_out23 sel_ref23 vss steer_cell
xsteer24 vdd_steer vss top24 refline iout dump dump sel_out24 sel_ref24 vss steer_cell
xsteer25 vdd_steer vss top25 refline iout dump dump sel_out25 sel_ref25 vss steer_cell
xsteer26 vdd_steer vss top26 refline iout dump dump sel_out26 sel_ref26 vss steer_cell
xsteer27 vdd_steer vss top27 refline iout dump dump sel_out27 sel_ref27 vss steer_cell
xsteer28 vdd_steer vss top28 refline iout dump dump sel_out28 sel_ref28 vss steer_cell
xsteer29 vdd_steer vss top29 refline iout dump dump sel_out29 sel_ref29 vss steer_cell
xsteer30 vdd_steer vss top30 refline iout dump dump sel_out30 sel_ref30 vss steer_cell

* Steering, unit 31 and the spare
* Unit 31 never drives iout, so its out switch is tied off onto dump.
xsteer31 vdd_steer vss top31 refline dump dump nsplit vss sel_ref31 sel_split31 steer_cell
xsteer32 vdd_steer vss top32 refline iout dump nsplit sel_out32 sel_ref32 sel_split32 steer_cell

* Fine splitter
xsplit vdd vss nsplit vsplit iout dump b2 b1 b0 splitter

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

* Wire loads
* The extracted unit_array holds refline, vcasn and the top nodes inside the
* array. The estimates below are the runs outside it.

* Refline from the array's edge along the 33 steering cells to the mirror,
* about as long as the array and at about 0.15 fF/um with its neighbours
cwire_refline refline vss 100f

* Bias runs from the array's edge and the splitter to cas_bias
cwire_vcasn vcasn vss 20f
cwire_vsplit vsplit vss 20f

* Output, splitter and dump rails along the steering row and to the pins
cwire_iout iout vss 150f
cwire_nsplit nsplit vss 20f
* The dump rail is a strap to vdd; 20 Ohm stands for its metal.
rwire_dump dump vdd 20
cwire_dump dump vss 150f

* Top nodes from the array's top edge to the switches of each steering cell
cwire_top0 top0 vss 5f
cwire_top1 top1 vss 5f
cwire_top2 top2 vss 5f
cwire_top3 top3 vss 5f
cwire_top4 top4 vss 5f
cwire_top5 top5 vss 5f
cwire_top6 top6 vss 5f
cwire_top7 top7 vss 5f
cwire_top8 top8 vss 5f
cwire_top9 top9 vss 5f
cwire_top10 top10 vss 5f
cwire_top11 top11 vss 5f
cwire_top12 top12 vss 5f
cwire_top13 top13 vss 5f
cwire_top14 top14 vss 5f
cwire_top15 top15 vss 5f
cwire_top16 top16 vss 5f
cwire_top17 top17 vss 5f
cwire_top18 top18 vss 5f
cwire_top19 top19 vss 5f
cwire_top20 top20 vss 5f
cwire_top21 top21 vss 5f
cwire_top22 top22 vss 5f
cwire_top23 top23 vss 5f
cwire_top24 top24 vss 5f
cwire_top25 top25 vss 5f
cwire_top26 top26 vss 5f
cwire_top27 top27 vss 5f
cwire_top28 top28 vss 5f
cwire_top29 top29 vss 5f
cwire_top30 top30 vss 5f
cwire_top31 top31 vss 5f
cwire_top32 top32 vss 5f

.ends laocalidac
