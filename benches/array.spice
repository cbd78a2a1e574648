* laocalidac array bench: calibrate, hold and read one cell of unit_array

.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/cas_bias.spice
.include ../build/xschem/steer_cell.spice
.include ../spice/unit_array.spice
.option reltol=1e-4 method=gear

* Supply ramp, with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
iref_source iref_ext 0 pwl(0 0 2u 2u)
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reference mirror and bias
xmirror vdd 0 iref iref refline_mirror bias vcasp vdd ref_mirror
vmirror_meter refline_mirror refline 0
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias

* Unit array: cell 29 under test, the spare (32) holding refline, the rest held empty
* Cell 29 sits at the far end from the array's pins, beside an end dummy.
xarray vdd 0 refline vcasn
+ dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump dump
+ dump dump dump dump dump dump dump dump dump dump dump dump top_test dump dump top_holder
+ sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle
+ sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle
+ sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle sample_idle
+ sample_idle sample_idle sample_test sample_idle sample_idle sample_holder
+ unit_array

* Steering of the two active cells
* The idle cells sit on the dump rail, as their own steering cells would put them.
xsteer_test vdd 0 top_test refline_test out_test dump dump sel_out_test sel_ref_test 0 steer_cell
vref_test_meter refline_test refline 0
vout_test_meter load out_test 0
xsteer_holder vdd 0 top_holder refline load dump dump sel_out_holder sel_ref_holder 0 steer_cell
rdump dump vdd 20

* Wire loads outside the array, estimated
* Refline runs from the array's edge to the mirror and along the 33 steering
* cells, and carries the ref switches of the 31 steering cells left out here.
cwire_refline refline 0 110f
cwire_vcasn vcasn 0 50f
cload_vsplit vsplit 0 40f
cwire_top_test top_test 0 10f
cwire_top_holder top_holder 0 10f
cwire_dump dump 0 150f

* Output held at 1.2 V by the load
vload load_source 0 1.2
rload load_source load 10

* Control inputs through their driver resistance
rsample_test sample_test_drive sample_test 1k
rsel_out_test sel_out_test_drive sel_out_test 1k
rsel_ref_test sel_ref_test_drive sel_ref_test 1k
rsample_holder sample_holder_drive sample_holder 1k
rsel_out_holder sel_out_holder_drive sel_out_holder 1k
rsel_ref_holder sel_ref_holder_drive sel_ref_holder 1k
rsample_idle sample_idle_drive sample_idle 1k
vsample_idle sample_idle_drive 0 0

* Holder samples until 35.5 us, then on every phase that is not the test cell's
* The long first hold lets the reference settle at every corner, so that the
* row judges the array and not the mirror's start-up.
vsample_holder sample_holder_drive 0 pwl(0 0 2u {vdd} 35.5u {vdd} 35.501u 0
+ 37u 0 37.001u {vdd} 37.5u {vdd} 37.501u 0 38u 0 38.001u {vdd} 38.5u {vdd} 38.501u 0
+ 39u 0 39.001u {vdd} 39.5u {vdd} 39.501u 0 41u 0 41.001u {vdd} 41.5u {vdd} 41.501u 0)
vsel_ref_holder sel_ref_holder_drive 0 pwl(0 0 2u {vdd} 36u {vdd} 36.001u 0 37u 0 37.001u {vdd}
+ 40u {vdd} 40.001u 0 41u 0 41.001u {vdd})
vsel_out_holder sel_out_holder_drive 0 pwl(0 0 36u 0 36.001u {vdd} 37u {vdd} 37.001u 0
+ 40u 0 40.001u {vdd} 41u {vdd} 41.001u 0)

* Test cell calibrates twice: from an empty hold capacitor, then from its held level
vsample_test sample_test_drive 0 pwl(0 0 36u 0 36.001u {vdd} 36.5u {vdd} 36.501u 0
+ 40u 0 40.001u {vdd} 40.5u {vdd} 40.501u 0)
vsel_ref_test sel_ref_test_drive 0 pwl(0 0 36u 0 36.001u {vdd} 37u {vdd} 37.001u 0
+ 40u 0 40.001u {vdd} 41u {vdd} 41.001u 0)
vsel_out_test sel_out_test_drive 0 pwl(0 0 37u 0 37.001u {vdd} 40u {vdd} 40.001u 0 41u 0 41.001u {vdd})

.control
set num_threads=1
save i(vref_meter) i(vout_test_meter) i(vmirror_meter) v(refline)
tran 1n 42u 0 20n

* Read the unit after each calibration
meas tran iref_first avg i(vref_meter) from=37.6u to=37.95u
meas tran unit_first avg i(vout_test_meter) from=37.6u to=37.95u
meas tran iref_avg avg i(vref_meter) from=41.6u to=41.95u
meas tran unit_avg avg i(vout_test_meter) from=41.6u to=41.95u
meas tran mirror_avg avg i(vmirror_meter) from=40.35u to=40.49u

* Refline while the test cell holds, against its calibrated level
meas tran refline_cal avg v(refline) from=40.4u to=40.49u
meas tran refline_hold avg v(refline) from=41.6u to=41.95u

let cal_error_pct = 100 * (unit_avg / iref_avg - 1)
let first_cal_error_pct = 100 * (unit_first / iref_first - 1)
let mirror_error_pct = 100 * (mirror_avg / iref_avg - 1)
let hold_error_pct = 100 * (unit_avg / mirror_avg - 1)
let refline_shift_mv = 1000 * (refline_hold - refline_cal)
print cal_error_pct first_cal_error_pct mirror_error_pct hold_error_pct refline_shift_mv
.endc
.end
