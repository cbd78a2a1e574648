* Model bench fixture: reference, bias, holder cell and load

* The including deck sets cells (how many are calibrated), first_phase, read_v and swing.
.param period=1u
.param tr=1n
.param calibrated={first_phase + cells * period}
.param window={period / 2}

* Supply and reference current
vsupply supply 0 {vdd}
rsupply supply vdd 1
iref_source iref_ext 0 2u
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reference mirror and bias, the follower's gate joined to the pin as at the top level
xmirror vdd 0 iref iref refline_mirror bias vcasp vdd ref_mirror
vmirror_meter refline_mirror refline 0
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias

* Wire loads as at the top level
cwire_refline refline 0 160f
cwire_vcasn vcasn 0 20f
cwire_vsplit vsplit 0 20f
cload_vsplit vsplit 0 40f
rwire_dump dump vdd 20
cwire_dump dump 0 150f

* Holder cell: on refline until the first phase and after the last
xcell_hold vdd 0 refline top_hold vcasn sample_hold dm_cell
xsteer_hold vdd 0 top_hold refline dump dump dump 0 sel_ref_hold 0 steer_cell
cwire_top_hold top_hold 0 5f
rsample_hold sample_hold_drive sample_hold 1k
rsel_ref_hold sel_ref_hold_drive sel_ref_hold 1k
vsample_hold sample_hold_drive 0 pwl(0 {vdd} {first_phase - period / 2} {vdd}
+ {first_phase - period / 2 + tr} 0 {calibrated} 0 {calibrated + tr} {vdd})
vsel_ref_hold sel_ref_hold_drive 0 pwl(0 {vdd} {first_phase} {vdd} {first_phase + tr} 0
+ {calibrated} 0 {calibrated + tr} {vdd})

* Output held by a source
* Half-period windows after the calibrations: read_v, then the output low,
* high and low again by swing, then read_v until the end.
vload load_source 0 pwl(0 {read_v} {calibrated + window} {read_v}
+ {calibrated + window + tr} {read_v - swing} {calibrated + 2 * window} {read_v - swing}
+ {calibrated + 2 * window + tr} {read_v + swing} {calibrated + 3 * window} {read_v + swing}
+ {calibrated + 3 * window + tr} {read_v - swing} {calibrated + 4 * window} {read_v - swing}
+ {calibrated + 4 * window + tr} {read_v})
rload load_source load 10

* Load resistor of the whole-DAC bench, read at read_v
vres_meter vdd res_top 0
xres res_top load 0 sky130_fd_pr__res_high_po_0p35 l=9.08
