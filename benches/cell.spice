* laocalidac cell bench: first calibrations after power-up, then calibrate, hold and read one unit

.include cell_fixture.spice
.option reltol=1e-4 method=gear

* Start-up wait of laocalidac_seq, in clocks
* It must equal WAIT_CLOCKS in rtl/laocalidac_seq.sv, which tests/test_seq.tcl checks.
.param wait_clocks=24
.param t0={2u + wait_clocks * 1u}
.param tr=1n

* Supply ramp, with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
iref_source iref_ext 0 pwl(0 0 2u 2u)
vref_a_meter refline_a refline 0
ren vdd en 1k

* Cell 16 of the array, which first samples from an empty hold capacitor in phase 1
xcell_c vdd 0 refline top_c vcasn sample_c dm_cell
xsteer_c vdd 0 top_c refline out_c dump_c dump_c sel_out_c sel_ref_c 0 steer_cell
cwire_top_c top_c 0 10f
vout_c_meter load out_c 0
rdump_c vdd dump_c 1
rsample_c sample_c_drive sample_c 1k
rsel_out_c sel_out_c_drive sel_out_c 1k
rsel_ref_c sel_ref_c_drive sel_ref_c 1k
vsample_c sample_c_drive 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+1.5u} {vdd} {t0+1.5u+tr} 0)
vsel_ref_c sel_ref_c_drive 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+2u} {vdd} {t0+2u+tr} 0)
vsel_out_c sel_out_c_drive 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd})

* Test cell plays cell 0: it samples from reset to the end of phase 0's high half, then calibrates again in phase 3
vsample_a sample_a_drive 0 pwl(0 0 2u {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0
+ {t0+3u} 0 {t0+3u+tr} {vdd} {t0+3.5u} {vdd} {t0+3.5u+tr} 0)
vsel_ref_a sel_ref_a_drive 0 pwl(0 0 2u {vdd} {t0+1u} {vdd} {t0+1u+tr} 0
+ {t0+3u} 0 {t0+3u+tr} {vdd} {t0+4u} {vdd} {t0+4u+tr} 0)
vsel_out_a sel_out_a_drive 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+3u} {vdd} {t0+3u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd})

* Holder cell plays the cells of phases 2 and 4 (cells 8 and 4), empty until phase 2
vsample_b sample_b_drive 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd} {t0+2.5u} {vdd} {t0+2.5u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd} {t0+4.5u} {vdd} {t0+4.5u+tr} 0)
vsel_ref_b sel_ref_b_drive 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd} {t0+3u} {vdd} {t0+3u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd})
vsel_out_b sel_out_b_drive 0 pwl(0 0 {t0+3u} 0 {t0+3u+tr} {vdd} {t0+4u} {vdd} {t0+4u+tr} 0)

.csparam phase0={t0}
.csparam run_end={t0 + 5u}

.control
set num_threads=1
save i(vref_meter) i(vout_a_meter) i(vout_c_meter) i(vmirror_meter) i(vuncal_meter) i(vdump_a_meter)
+ v(refline) v(iref)

* Cap the time step at 5 ns
* Without a maximum step ngspice holds every step to tstep, 1 ns. With 5 ns each
* figure stays within 0.004%, 0.12 mV or 0.006 nA of 1 ns steps at tt, slow and
* fast, seeded or not, in a quarter of the CPU time.
tran 1n $&run_end 0 5n

* Read cell 0 in phase 1 and cell 16 in phase 2, after their first calibrations
let t_from = phase0 + 1.6u
let t_to = phase0 + 1.95u
meas tran iref_cell0 avg i(vref_meter) from=$&t_from to=$&t_to
meas tran unit_cell0 avg i(vout_a_meter) from=$&t_from to=$&t_to
let t_from = phase0 + 2.6u
let t_to = phase0 + 2.95u
meas tran iref_cell1 avg i(vref_meter) from=$&t_from to=$&t_to
meas tran unit_cell1 avg i(vout_c_meter) from=$&t_from to=$&t_to

* Read the test cell after it calibrates again from its held level
let t_from = phase0 + 4.6u
let t_to = phase0 + 4.95u
meas tran iref_avg avg i(vref_meter) from=$&t_from to=$&t_to
meas tran unit_avg avg i(vout_a_meter) from=$&t_from to=$&t_to
meas tran uncal_avg avg i(vuncal_meter) from=$&t_from to=$&t_to
meas tran refline_hold avg v(refline) from=$&t_from to=$&t_to
meas tran iref_pin_v avg v(iref) from=$&t_from to=$&t_to
let t_from = phase0 + 3.35u
let t_to = phase0 + 3.49u
meas tran mirror_avg avg i(vmirror_meter) from=$&t_from to=$&t_to
let t_from = phase0 + 3.4u
meas tran refline_cal avg v(refline) from=$&t_from to=$&t_to

* Dump switch of the sampling cell must carry nothing
let t_from = phase0 + 3.05u
let t_to = phase0 + 3.5u
let dump_abs = abs(i(vdump_a_meter))
meas tran dump_peak max dump_abs from=$&t_from to=$&t_to
meas tran dump_mean avg dump_abs from=$&t_from to=$&t_to

* Start-up: last time the mirror output, with cell 0 sampling, is 0.1% away from its settled value
let t_from = phase0 - 1u
let t_to = phase0
meas tran mirror_settled avg i(vmirror_meter) from=$&t_from to=$&t_to
let settle_error = abs(i(vmirror_meter) / mirror_settled - 1)
meas tran startup_time when settle_error=1e-3 cross=last from=0 to=$&t_to

* Reference kept running: lowest pin voltage from the end of the wait on
meas tran iref_pin_low min v(iref) from=$&phase0 to=$&run_end

let first_cal_cell0_pct = 100 * (unit_cell0 / iref_cell0 - 1)
let first_cal_cell1_pct = 100 * (unit_cell1 / iref_cell1 - 1)
let first_cal_error_pct = first_cal_cell0_pct
if abs(first_cal_cell1_pct) > abs(first_cal_cell0_pct)
  let first_cal_error_pct = first_cal_cell1_pct
end
let cal_error_pct = 100 * (unit_avg / iref_avg - 1)
let mirror_error_pct = 100 * (mirror_avg / iref_avg - 1)
let hold_error_pct = 100 * (unit_avg / mirror_avg - 1)
let uncal_error_pct = 100 * (uncal_avg / 2u - 1)
let dump_sampling_na = dump_peak * 1e9
let dump_mean_na = dump_mean * 1e9
let refline_shift_mv = 1000 * (refline_hold - refline_cal)
let startup_us = startup_time * 1e6
let wait_end_us = phase0 * 1e6 + 0.5
let iref_pin_min_v = iref_pin_low
print cal_error_pct mirror_error_pct hold_error_pct uncal_error_pct
print first_cal_error_pct first_cal_cell0_pct first_cal_cell1_pct
print dump_sampling_na dump_mean_na refline_shift_mv
print startup_us wait_end_us iref_pin_min_v
.endc
.end
