* laocalidac cell bench: calibrate, hold and read one unit

.include cell_fixture.spice
.option reltol=1e-4 method=gear

* Supply ramp, with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
iref_source iref_ext 0 pwl(0 0 2u 2u)
vref_a_meter refline_a refline 0

* Holder cell samples through the start-up wait, then on every phase that is not the test cell's
vsample_b sample_b_drive 0 pwl(0 0 2u {vdd} 15.5u {vdd} 15.501u 0
+ 17u 0 17.001u {vdd} 17.5u {vdd} 17.501u 0 18u 0 18.001u {vdd} 18.5u {vdd} 18.501u 0
+ 19u 0 19.001u {vdd} 19.5u {vdd} 19.501u 0 21u 0 21.001u {vdd} 21.5u {vdd} 21.501u 0)
vsel_ref_b sel_ref_b_drive 0 pwl(0 0 2u {vdd} 16u {vdd} 16.001u 0 17u 0 17.001u {vdd}
+ 20u {vdd} 20.001u 0 21u 0 21.001u {vdd})
vsel_out_b sel_out_b_drive 0 pwl(0 0 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0
+ 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)

* Test cell calibrates twice: from an empty hold capacitor, then from its held level
vsample_a sample_a_drive 0 pwl(0 0 16u 0 16.001u {vdd} 16.5u {vdd} 16.501u 0
+ 20u 0 20.001u {vdd} 20.5u {vdd} 20.501u 0)
vsel_ref_a sel_ref_a_drive 0 pwl(0 0 16u 0 16.001u {vdd} 17u {vdd} 17.001u 0
+ 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
vsel_out_a sel_out_a_drive 0 pwl(0 0 17u 0 17.001u {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd})

.control
set num_threads=1
tran 1n 22u

* Read the unit after each calibration
meas tran iref_first avg i(vref_meter) from=17.6u to=17.95u
meas tran unit_first avg i(vout_a_meter) from=17.6u to=17.95u
meas tran iref_avg avg i(vref_meter) from=21.6u to=21.95u
meas tran unit_avg avg i(vout_a_meter) from=21.6u to=21.95u
meas tran mirror_avg avg i(vmirror_meter) from=20.35u to=20.49u
meas tran uncal_avg avg i(vuncal_meter) from=21.6u to=21.95u

* Dump switch of the sampling cell must carry nothing
let dump_abs = abs(i(vdump_a_meter))
meas tran dump_peak max dump_abs from=20.05u to=20.5u
meas tran dump_mean avg dump_abs from=20.05u to=20.5u

* Refline while the test cell holds, against its calibrated level
meas tran refline_cal avg v(refline) from=20.4u to=20.49u
meas tran refline_hold avg v(refline) from=21.6u to=21.95u

* Level of the iref pin, which sets the compliance the external sink needs
meas tran iref_pin_v avg v(iref) from=21.6u to=21.95u

let cal_error_pct = 100 * (unit_avg / iref_avg - 1)
let first_cal_error_pct = 100 * (unit_first / iref_first - 1)
let mirror_error_pct = 100 * (mirror_avg / iref_avg - 1)
let hold_error_pct = 100 * (unit_avg / mirror_avg - 1)
let uncal_error_pct = 100 * (uncal_avg / 2u - 1)
let dump_sampling_na = dump_peak * 1e9
let refline_shift_mv = 1000 * (refline_hold - refline_cal)
print cal_error_pct first_cal_error_pct mirror_error_pct hold_error_pct
let dump_mean_na = dump_mean * 1e9
print uncal_error_pct dump_sampling_na dump_mean_na refline_shift_mv
.endc
.end
