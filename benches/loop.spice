* laocalidac loop bench: sampling loop of one cell on refline

.include cell_fixture.spice
.option reltol=1e-4

* Test cell sampling on refline, holder cell on the output
vsupply supply 0 {vdd}
iref_source iref_ext 0 2u
ren vdd en 1k
vsample_a sample_a_drive 0 {vdd}
vsel_ref_a sel_ref_a_drive 0 {vdd}
vsel_out_a sel_out_a_drive 0 0
vsample_b sample_b_drive 0 0
vsel_ref_b sel_ref_b_drive 0 0
vsel_out_b sel_out_b_drive 0 {vdd}

* Loop probe at the test cell's ref switch, voltage and current injection
vprobe refline refline_a dc 0 ac 1
iprobe 0 refline dc 0 ac 0

.control
set num_threads=1
save v(refline) v(refline_a) i(vprobe)

* Inject voltage, then current, and combine the two return ratios (Middlebrook)
ac dec 40 1k 10g
let voltage_ratio = -v(refline_a) / v(refline)
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 10g
let probe_current = i(vprobe)
let current_ratio = probe_current / (1 - probe_current)
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

meas ac dc_gain_db find loop_db at=1k
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
let phase_margin_deg = 180 + phase_at_crossover
print phase_margin_deg
.endc
.end
