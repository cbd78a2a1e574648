* laocalidac noise bench: sampled noise of one unit, estimated from .noise

.include cell_fixture.spice
.option reltol=1e-4

* Test cell sampling on refline, holder cell on the output
vsupply supply 0 {vdd}
iref_source iref_ext 0 2u
ren vdd en 1k
vref_a_meter refline_a refline 0
vsample_a sample_a_drive 0 {vdd}
vsel_ref_a sel_ref_a_drive 0 {vdd}
vsel_out_a sel_out_a_drive 0 0
vsample_b sample_b_drive 0 0
vsel_ref_b sel_ref_b_drive 0 0
vsel_out_b sel_out_b_drive 0 {vdd}

* Test current into refline, which the sampling loop turns into hold voltage by 1/gm
iprobe 0 refline dc 0 ac 1

* Poly resistor beside a plain one, to show that the kit's resistor makes noise
xpoly poly_top 0 0 sky130_fd_pr__res_high_po_0p35 l=9.08
ipoly 0 poly_top dc 0 ac 0
rplain plain_top 0 10k
iplain 0 plain_top dc 0 ac 0

.control
set num_threads=1

* Noise on the hold capacitor while the cell samples
* The band starts at the refresh rate, 1/(33 us). Slower noise of the memory
* device is still there when the cell is read, so it cancels, and slower
* noise of the mirror is common to the units of one cycle.
noise v(xcell_a.hold) iprobe dec 20 30.3k 10g
set hold_plot = $curplot

* Thermal noise of the two resistors at 1 kHz
noise v(poly_top) iprobe lin 1 1k 1k
set poly_plot = $curplot
noise v(plain_top) iprobe lin 1 1k 1k
set plain_plot = $curplot

* Unit current while the cell samples
* The save list comes after the noise runs, because ngspice aborts a noise
* run whose vectors a save list leaves out.
save v(xcell_a.hold) v(poly_top) v(plain_top) i(vref_a_meter)
op
set op_plot = $curplot

* Hold voltage per ampere into the cell, then the two resistances
ac lin 1 1k 1k
set gm_plot = $curplot
alter iprobe acmag = 0
alter ipoly acmag = 1
alter iplain acmag = 1
ac lin 1 1k 1k

let poly_ohm = mag(v(poly_top))
let plain_ohm = mag(v(plain_top))
let gm_s = 1 / mag({$gm_plot}.v(xcell_a.hold))
let unit_a = abs({$op_plot}.i(vref_a_meter))
let hold_noise_v = {$hold_plot}.onoise_total
let poly_density = {$poly_plot}.onoise_spectrum
let plain_density = {$plain_plot}.onoise_spectrum
let poly_noise_ratio = (poly_density / plain_density)^2 * plain_ohm / poly_ohm

* Held unit error
let held_noise_a = gm_s * hold_noise_v
let sampled_noise_pct = 100 * held_noise_a / unit_a
let sampled_noise_lsb = 8 * held_noise_a / unit_a
let hold_noise_uv = 1e6 * hold_noise_v
let gm_us = 1e6 * gm_s
let unit_ua = 1e6 * unit_a
let poly_kohm = poly_ohm / 1k
print sampled_noise_pct sampled_noise_lsb
print hold_noise_uv gm_us unit_ua poly_kohm poly_noise_ratio
.endc
.end
