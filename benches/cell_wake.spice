* laocalidac cell wake-up bench: first calibrations of cells 0 and 16 after the earliest en release

.include cell_fixture.spice
.option reltol=1e-4 method=gear

* Start-up wait of laocalidac_seq, in clocks
* It must equal WAIT_CLOCKS in rtl/laocalidac_seq.sv, which tests/test_bench_wait.tcl checks.
.param wait_clocks=24
.param tr=1n

* en is low over the rising clk edge at 3 us and released 0.2 us later. The
* wait counts from that edge, so phase 0 starts wait_clocks periods after it,
* as after a reset release in the cell bench.
.param wake_edge=3u
.param t_wake={wake_edge + 0.2u}
.param t0={wake_edge + wait_clocks * 1u}

* Steady supply and reference current, shutdown from the operating point on
vsupply supply 0 {vdd}
iref_source iref_ext 0 2u
vref_a_meter refline_a refline 0
ven en_drive 0 pwl(0 0 {t_wake} 0 {t_wake + tr} {vdd})
ren en_drive en 1k

* Every hold capacitor starts empty
.ic v(xcell_a.hold)=0 v(xcell_b.hold)=0 v(xcell_c.hold)=0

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

* Test cell plays cell 0: on dump in shutdown, it samples from the release to the end of phase 0's high half
vsample_a sample_a_drive 0 pwl(0 0 {t_wake} 0 {t_wake+tr} {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0)
vsel_ref_a sel_ref_a_drive 0 pwl(0 0 {t_wake} 0 {t_wake+tr} {vdd} {t0+1u} {vdd} {t0+1u+tr} 0)
vsel_out_a sel_out_a_drive 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd})

* Holder cell plays cell 8, empty until phase 2
vsample_b sample_b_drive 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd} {t0+2.5u} {vdd} {t0+2.5u+tr} 0)
vsel_ref_b sel_ref_b_drive 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd})
vsel_out_b sel_out_b_drive 0 0

.csparam phase0={t0}
.csparam run_end={t0 + 3u}

.control
set num_threads=1
save i(vref_meter) i(vout_a_meter) i(vout_c_meter) v(iref)

* Cap the time step at 5 ns
* Without a maximum step ngspice holds every step to tstep, 1 ns.
tran 1n $&run_end 0 5n

* Shutdown state before the release
meas tran iref_pin_off_v avg v(iref) from=2u to=3u

* Read cell 0 in phase 1 and cell 16 in phase 2, after their first calibrations, as the cell bench does
let t_from = phase0 + 1.6u
let t_to = phase0 + 1.95u
meas tran iref_cell0 avg i(vref_meter) from=$&t_from to=$&t_to
meas tran unit_cell0 avg i(vout_a_meter) from=$&t_from to=$&t_to
let t_from = phase0 + 2.6u
let t_to = phase0 + 2.95u
meas tran iref_cell1 avg i(vref_meter) from=$&t_from to=$&t_to
meas tran unit_cell1 avg i(vout_c_meter) from=$&t_from to=$&t_to

let first_cal_en_cell0_pct = 100 * (unit_cell0 / iref_cell0 - 1)
let first_cal_en_cell1_pct = 100 * (unit_cell1 / iref_cell1 - 1)
let first_cal_en_error_pct = first_cal_en_cell0_pct
if abs(first_cal_en_cell1_pct) > abs(first_cal_en_cell0_pct)
  let first_cal_en_error_pct = first_cal_en_cell1_pct
end
print first_cal_en_error_pct first_cal_en_cell0_pct first_cal_en_cell1_pct iref_pin_off_v
.endc
.end
