* laocalidac core bench: the nearest and the farthest unit calibrated and read through the drawn core

.include ../spice/laocalidac_core.spice
.option reltol=1e-4 method=gear klu

* Start-up wait of laocalidac_seq, in clocks, as in the cell bench
.param wait_clocks=24
.param t0={2u + wait_clocks * 1u}
.param tr=1n

* Supply ramp, with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
iref_source iref_ext 0 pwl(0 0 2u 2u)
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0
ren vdd en 1k

* Core, every other select and sample low
* Unit 30 sits in the column next to the mirror and unit 29 at the array's far end.
xcore vdd 0 iref iout en
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sample29 sample30 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel_out29 sel_out30 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel_ref29 sel_ref30 0 0
+ 0 0 0 0 0
+ laocalidac_core

* Output held at the bottom of the swing at slow
vout_meter out iout 0
vout out 0 0.92

* Unit 30 plays the cell of phase 0 and unit 29 the cell of phase 1, then the two take turns, one
* calibrating from its held level while the other sinks from iout alone
* As under the sequencer, the first cell samples from the reset release through the wait, which keeps the
* mirror's output loaded while it starts.
vsample30 sample30 0 pwl(0 0 2u {vdd} {t0+0.5u} {vdd} {t0+0.5u+tr} 0
+ {t0+2u} 0 {t0+2u+tr} {vdd} {t0+2.5u} {vdd} {t0+2.5u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd} {t0+4.5u} {vdd} {t0+4.5u+tr} 0)
vsel_ref30 sel_ref30 0 pwl(0 0 2u {vdd} {t0+1u} {vdd} {t0+1u+tr} 0
+ {t0+2u} 0 {t0+2u+tr} {vdd} {t0+3u} {vdd} {t0+3u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd})
vsel_out30 sel_out30 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+2u} {vdd} {t0+2u+tr} 0
+ {t0+3u} 0 {t0+3u+tr} {vdd} {t0+4u} {vdd} {t0+4u+tr} 0)
vsample29 sample29 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+1.5u} {vdd} {t0+1.5u+tr} 0
+ {t0+3u} 0 {t0+3u+tr} {vdd} {t0+3.5u} {vdd} {t0+3.5u+tr} 0)
vsel_ref29 sel_ref29 0 pwl(0 0 {t0+1u} 0 {t0+1u+tr} {vdd} {t0+2u} {vdd} {t0+2u+tr} 0
+ {t0+3u} 0 {t0+3u+tr} {vdd} {t0+4u} {vdd} {t0+4u+tr} 0)
vsel_out29 sel_out29 0 pwl(0 0 {t0+2u} 0 {t0+2u+tr} {vdd} {t0+3u} {vdd} {t0+3u+tr} 0
+ {t0+4u} 0 {t0+4u+tr} {vdd})

.csparam phase0={t0}
.csparam run_end={t0 + 5u}

.control
set num_threads=1
save i(vref_meter) i(vout_meter)
tran 1n $&run_end 0 200n

* Read each unit alone after its first calibration, then after it calibrates again
let t_from = phase0 + 1.6u
let t_to = t_from + 0.35u
meas tran iref_first_near avg i(vref_meter) from=$&t_from to=$&t_to
meas tran out_first_near avg i(vout_meter) from=$&t_from to=$&t_to
let first_near_error_pct = 100 * (out_first_near / iref_first_near - 1)
let t_from = phase0 + 2.6u
let t_to = t_from + 0.35u
meas tran iref_first_far avg i(vref_meter) from=$&t_from to=$&t_to
meas tran out_first_far avg i(vout_meter) from=$&t_from to=$&t_to
let first_far_error_pct = 100 * (out_first_far / iref_first_far - 1)
let t_from = phase0 + 3.6u
let t_to = t_from + 0.35u
meas tran iref_near avg i(vref_meter) from=$&t_from to=$&t_to
meas tran out_near avg i(vout_meter) from=$&t_from to=$&t_to
let near_error_pct = 100 * (out_near / iref_near - 1)
let t_from = phase0 + 4.6u
let t_to = t_from + 0.35u
meas tran iref_far avg i(vref_meter) from=$&t_from to=$&t_to
meas tran out_far avg i(vout_meter) from=$&t_from to=$&t_to
let far_error_pct = 100 * (out_far / iref_far - 1)

* Take the worse of the two units calibrated from their held levels
let unit_error_pct = near_error_pct
if abs(far_error_pct) > abs(near_error_pct)
  let unit_error_pct = far_error_pct
end
print unit_error_pct near_error_pct far_error_pct first_near_error_pct first_far_error_pct
.endc
.end
