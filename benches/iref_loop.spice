* laocalidac level-shift loop bench: phase margin of the reference mirror's loop through the iref pin

.option reltol=1e-4

* Supply and the reference current drawn by a real source, its capacitance swept below
vsupply supply 0 {vdd}
rsupply supply vdd 1
iref_source iref_ext 0 2u
rref_source iref_ext 0 100meg
cref_source iref_ext 0 1e-18
vref_meter iref iref_ext 0

* Reference mirror with the loop opened between the pin and the follower's gate
xmirror vdd 0 iref iref_sense refline bias vcasp vdd ref_mirror
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias
* The 31 cascode gates left out are 4/1, about 25 fF each
cload_vcasn vcasn 0 0.8p
cload_vsplit vsplit 0 40f
cwire_refline refline 0 160f

* One cell sampling on refline, as in phase p
xcell vdd 0 refline top vcasn sample dm_cell
xsteer vdd 0 top refline load dump dump sel_out sel_ref 0 steer_cell
cwire_top top 0 10f
vload load 0 1.2
vdump dump vdd 0
rsample sample_drive sample 1k
rsel_ref sel_ref_drive sel_ref 1k
rsel_out sel_out_drive sel_out 1k
vsample sample_drive 0 {vdd}
vsel_ref sel_ref_drive 0 {vdd}
vsel_out sel_out_drive 0 0

* Loop probe at the follower's gate, voltage and current injection
vprobe iref_sense iref dc 0 ac 1
iprobe 0 iref_sense dc 0 ac 0

.control
set num_threads=1
save v(iref) v(iref_sense) i(vprobe)
foreach source_pf 0 2 10
  let cap_value = $source_pf * 1e-12 + 1e-18
  alter cref_source $&cap_value

  * Inject voltage, then current, and combine the two return ratios (Middlebrook)
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  let voltage_ratio = -v(iref) / v(iref_sense)
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g
  let probe_current = i(vprobe)
  let current_ratio = probe_current / (1 - probe_current)
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)

  * Read the margin at the crossover
  meas ac dc_gain_db find loop_db at=10
  meas ac crossover_hz when loop_db=0
  meas ac phase_at_crossover find loop_phase when loop_db=0
  let margin = 180 + phase_at_crossover
  echo "source $source_pf pF: phase margin $&margin deg, crossover $&crossover_hz Hz, dc gain $&dc_gain_db dB"
  set margin_$source_pf = "$&margin"
end

* Report each source capacitance and the worst
let phase_margin_0pf_deg = $margin_0
let phase_margin_2pf_deg = $margin_2
let phase_margin_10pf_deg = $margin_10
let phase_margin_deg = min(phase_margin_0pf_deg, min(phase_margin_2pf_deg, phase_margin_10pf_deg))
print phase_margin_deg phase_margin_0pf_deg phase_margin_2pf_deg phase_margin_10pf_deg
.endc
.end
