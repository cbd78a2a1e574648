* laocalidac steering row bench: a unit's current through its out switch, the dump current, and the switched rail at a select edge

.include ../spice/steer_row.spice
.include ../build/xschem/cas_bias.spice
.option reltol=1e-4 method=gear

* Unit under test and the level of the output
* Unit 30 sits at the row's left end, farthest from the header. iout is held
* at the lowest level of the output swing, vdd less full scale into 10 kOhm.
.param iout_low={vdd - 31.875 * 2u * 10k}
.param tr=1n
.csparam iout_level={iout_low}
.csparam vdd_level={vdd}

* Supply ramp with en high, and the bias copy from the reference mirror
vsupply vdd 0 pwl(0 0 2u {vdd})
ven en 0 pwl(0 0 2u {vdd})
ibias vdd bias pwl(0 0 2u 0.25u)
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias
cload_vcasn vcasn 0 0.8p

* Unit replica: memory device at 2 uA under its cascode on vcasn
* The memory gate comes from a diode twin fed 2 uA, so that the held level of
* a calibrated unit stands without a sampling loop.
itwin vdd hold pwl(0 0 2u 2u)
xtwin hold hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmemory mid hold 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode unit_top vcasn mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vunit_meter top30 unit_top 0

* Rails of the row
* refline stands at the held gate level, as it does while a unit samples.
erefline refline 0 hold 0 1
viout iout 0 {iout_low}
vdump_meter vdd dump 0
enspl nsplit 0 hold 0 1

* Roles of unit 30: refline to 24 us, iout to 30 us, then dump
vref_test ref_test 0 pwl(0 0 2u {vdd} 24u {vdd} {24u+tr} 0)
vout_test out_test 0 pwl(0 0 24u 0 {24u+tr} {vdd} 30u {vdd} {30u+tr} 0)

* Code step of the other units, 0 to full scale at 38 us and back at 40 us
vout_all out_all 0 pwl(0 0 38u 0 {38u+tr} {vdd} 40u {vdd} {40u+tr} 0)
vsplit31 split31 0 pwl(0 0 2u {vdd})

* Row
xrow vdd 0 en refline iout dump nsplit
+ top0 top1 top2 top3 top4 top5 top6 top7 top8 top9 top10 top11 top12 top13 top14 top15 top16 top17
+ top18 top19 top20 top21 top22 top23 top24 top25 top26 top27 top28 top29 top30 top31 top32
+ out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all
+ out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all out_all
+ out_all out_all out_all out_all out_all out_all out_test 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ref_test 0 0
+ split31 0 steer_row

.control
set num_threads=1
save v(top30) v(mid) v(xrow.vdd_steer) i(vunit_meter) i(vdump_meter) i(viout) @m.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 42u 0 20n

* Top node on refline and on iout, and the current into dump
meas tran top_ref avg v(top30) from=22u to=24u
meas tran top_out avg v(top30) from=28u to=30u
let cascode_vdsat = @m.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
meas tran mid_out avg v(mid) from=28u to=30u
meas tran vdsat_out avg cascode_vdsat from=28u to=30u
meas tran mid_ref avg v(mid) from=22u to=24u
meas tran vdsat_ref avg cascode_vdsat from=22u to=24u
let cascode_out_mv = 1000 * (top_out - mid_out - vdsat_out)
let cascode_ref_mv = 1000 * (top_ref - mid_ref - vdsat_ref)
echo "cascode_out_mv = $&cascode_out_mv"
echo "cascode_ref_mv = $&cascode_ref_mv"
meas tran unit_out avg i(vunit_meter) from=28u to=30u
meas tran dump_out avg i(vdump_meter) from=28u to=30u
meas tran iout_out avg i(viout) from=28u to=30u
let out_drop_mv = 1000 * (iout_level - top_out)
let top_margin_mv = 1000 * (top_out - top_ref)
let out_dump_na = 1e9 * dump_out
let out_share_pct = 100 * (-iout_out / unit_out - 1)
echo "out_drop_mv = $&out_drop_mv"
echo "top_margin_mv = $&top_margin_mv"
echo "out_dump_na = $&out_dump_na"
echo "out_share_pct = $&out_share_pct"

* Switched rail at the code step, against its level before it
meas tran rail_before avg v(xrow.vdd_steer) from=37u to=38u
meas tran rail_rise_low min v(xrow.vdd_steer) from=38u to=39u
meas tran rail_rise_high max v(xrow.vdd_steer) from=38u to=39u
meas tran rail_fall_low min v(xrow.vdd_steer) from=40u to=41u
meas tran rail_fall_high max v(xrow.vdd_steer) from=40u to=41u
let rail_step_mv = 1000 * (rail_before - rail_rise_low)
foreach excursion rail_rise_high-rail_before rail_before-rail_fall_low rail_fall_high-rail_before
  let step = 1000 * ($excursion)
  if step > rail_step_mv
    let rail_step_mv = step
  end
end
let rail_drop_mv = 1000 * (vdd_level - rail_before)
echo "rail_step_mv = $&rail_step_mv"
echo "rail_drop_mv = $&rail_drop_mv"
.endc
.end
