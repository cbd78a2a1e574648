laocalidac datasheet
====================

laocalidac is an 8-bit current-sink DAC for SKY130 that sets the reference
current of a buck regulator's error loop. It sinks code x I_REF / 8 from its
iout pin, 63.75 uA at code 255 with the nominal I_REF of 2 uA. Its 32 units
are dynamic current mirrors that are recalibrated from I_REF one at a time,
so their random mismatch is calibrated out. A spare cell takes the place of
each unit while the unit is recalibrated, and the three LSBs split the 32nd
unit in a binary splitter.

Every figure below names the run that made it and says whether it comes from
the model, the schematic or the extracted layout. "CI" is the clean-clone run
of ``bash .ci/run`` recorded in the README, which runs ``signoff run`` on
signoff/laocalidac.toml, signoff/laocalidac_core.toml,
signoff/unit_array.toml, signoff/ref_mirror.toml, signoff/cas_bias.toml,
signoff/splitter.toml and signoff/steer_row.toml. In that run the whole-DAC
benches (dac, model, shutdown) simulate the extracted core, which holds
every analog block and the wiring between them (capacitance only), and the
cell benches the extracted dm_cell, steer_cell, mirror, bias and splitter.
The corners are tt (1.8 V,
27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff,
1.98 V, 105 C, resistors and capacitors low).

Key figures
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 20 26 20

   * - Parameter
     - Value
     - Conditions
     - Source
   * - Resolution
     - 8 bits
     - LSB = I_REF / 8, 250 nA
     -
   * - Full scale, code 255
     - 31.875 x I_REF
     - 63.75 uA at 2 uA
     -
   * - Coarse-transition DNL
     - 0.033 LSB
     - tt, nominal devices
     - CI, dac, extracted core
   * - Coarse-transition DNL
     - 0.084 LSB
     - worst of 2 seeds at each corner
     - CI, dac, extracted core
   * - DNL of the steps from code 0 to 8
     - 0.091 LSB
     - worst of 2 seeds at each corner
     - CI, dac, extracted core
   * - All-code INL
     - 0.020 LSB
     - worst corner (fast)
     - CI, model
   * - All-code DNL
     - 0.027 LSB
     - worst corner (fast)
     - CI, model
   * - All-code DNL under mismatch
     - 0.136 LSB
     - worst of 400 draws, slow
     - CI, model
   * - Full-scale error
     - -0.321% to -0.068%
     - nominal devices, three corners
     - CI, dac, extracted core
   * - Full-scale error
     - -0.347% to -0.024%
     - 2 seeds at each corner
     - CI, dac, extracted core
   * - Calibrated unit error
     - within 0.28%
     - 20 seeds at each corner
     - CI, cell, extracted dm_cell, steer_cell, mirror and bias
   * - Settling, code 127 to 128, to 0.5 LSB
     - 65.0 ns
     - worst corner (fast)
     - CI, dac, extracted core
   * - Output line at 30.3 kHz, the calibration cycle
     - 0.015 LSB (code 128), 0.040 LSB (code 255)
     - worst corner and seed
     - make ripple, blocks extracted apart
   * - Power at code 255, load included
     - 177 uW
     - tt, analog 150 uW and logic 27 uW
     - CI, dac and flow
   * - Output valid after reset or wake-up
     - 57 clock periods
     - from the reset edge
     - sequencer RTL
   * - Supply current in shutdown
     - 0.016 uA
     - tt, I_REF present or absent; 0.30 uA at fast
     - CI, shutdown, extracted core
   * - Time to shutdown current after en falls
     - 4.0 us
     - worst corner (fast), within 0.1 uA of the level in shutdown
     - CI, shutdown, extracted core

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V and ground. The analog blocks and the sequencer share
       one supply.
   * - iref
     - in
     - Reference current, 2 uA drawn out of the pin by your sink.
   * - iout
     - out
     - Current sink, code x I_REF / 8.
   * - clk
     - in
     - 1 MHz, 50% duty. Every unit is recalibrated once in 33 periods.
   * - rst_n
     - in
     - Asynchronous reset, active low, synchronised inside.
   * - en
     - in
     - Enable, active high. Low is shutdown, with every cell on dump, the
       reference off and iref held at vss.
   * - slew[1:0]
     - in
     - Slew mode, registered with code.
   * - code[7:0]
     - in
     - Registered on the rising edge of clk. Change it at the falling edge.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Condition
     - Min
     - Max
     - Note
   * - Supply vdd
     - 1.62 V
     - 1.98 V
     -
   * - Temperature
     - -40 C
     - 105 C
     -
   * - I_REF
     -
     -
     - 2 uA nominal. Every unit copies it, so its accuracy sets the gain.
   * - Capacitance of your source on iref
     - 0 pF
     - 10 pF
     - The chip adds 11 pF of MIM and 3.8 to 6.8 pF of MOS capacitance.
   * - Load on iout
     -
     - 11 kOhm to vdd
     - All figures use 10 kOhm res_high_po with 2 pF.
   * - Clock
     -
     -
     - 1 MHz. Sampling takes the high half of each period.

Start-up and reset
------------------

Hold rst_n low over at least one rising edge of clk once the supply is up.
You can release it right after that edge. During reset and the start-up wait
cell 0 samples the reference continuously, so the reference line never
floats. The wait lasts WAIT_CLOCKS = 24 clock periods from the edge over which
rst_n was low, two of which synchronise the release. Then one full cycle of
33 phases calibrates every cell, and the output is valid 57 clock periods
after that edge.

The reference settles 21.0 us after the start of a 2 us supply ramp at the
slow corner, and 24.4 us with 10 pF on iref (cell bench, extracted mirror),
while cell 0 samples until 26.5 us when rst_n is released at 2.2 us. The row
startup reads code 255 at the first valid moment after that ramp with every
hold capacitor empty: -0.267% at worst (fast), within the specification's 2% at every
corner (CI, dac, extracted core).

Shutdown
--------

Pull en low to shut the DAC down. Every sample and select of the sequencer
falls at once, without a clock, so every cell goes to dump and none sinks
from iout, and the sequencer's clock gate stops every flip-flop except the
two of the reset synchroniser. Hold en low over at least one rising edge of
clk. You can raise it at any time after that edge.

The reference, the bias and every unit turn off as well, and the supply of
the steering cells' drivers is cut. iout then sinks nothing, and the DAC draws
only leakage from vdd, with the clock running and with I_REF present or
absent (CI, shutdown bench, nominal devices, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, en low
     - iout, en low
     - Supply, en high, no I_REF
     - Supply in operation, code 255
     - Time to shutdown current
   * - tt
     - 0.016 uA
     - 0.25 nA
     - 3.9 uA
     - 19.5 uA
     - 3.5 us
   * - slow
     - 0.012 uA
     - 0.10 nA
     - 11.3 uA
     - 19.5 uA
     - 3.5 us
   * - fast
     - 0.30 uA
     - 0.99 nA
     - 12.2 uA
     - 29.0 uA
     - 4.0 us

The supply currents exclude the load. With en high and no I_REF, the pin
rises to vdd and the reference's tail, a copy of the pair's own current,
falls with the pair current, so the supply stays below its value in
operation. The table gives the reading 8 to 10 us after en (row
noiref_supply). The time to shutdown current runs from en falling one clock
period after the valid moment until the supply is within 0.1 uA of its level
in shutdown. Most of it goes into discharging the on-chip capacitance on iref
through the clamp. At the eight corner crossings of process, supply and
temperature the supply without I_REF stays 11.6 uA or more below its value
in operation, and the time to shutdown current is at most 4.3 us
(``make crossings``, nominal devices).

While en is low, an nfet clamp holds iref at vss. Your sink's current then
flows from vss through the clamp, not from vdd, so the sink must tolerate its
terminal being held at vss. It must not force the pin below vss: a sink that
loses its current near 0 V holds the pin within 1 mV of vss, and an ideal 2 uA
source pulls it to -52 to -72 mV (cell_wake bench). The clamp's leakage with
en high is 6.6 pA at fast, 0.0003% of I_REF (operating point, schematic).

Wake-up repeats the start-up. Cell 0 samples the reference from the rise of
en, the wait lasts WAIT_CLOCKS = 24 periods from the last rising edge with en
or rst_n low, and the output is valid 57 periods after that edge. The hold
capacitors drain in shutdown, so the first cycle calibrates every cell from
empty. Both en and rst_n release the logic through the same synchroniser, and
the registers that follow the code take their first clock at the second edge
after the release. Code 255 at the valid moment is within 0.15% of 31.875 x
I_REF at every corner (row startup_en, CI, shutdown bench), and the first
calibrations of cells 0 and 16, in phases 0 and 1, are within 0.14% (row
first_cal_en, 2 seeds at each corner, CI, cell_wake bench, extracted dm_cell,
steer_cell, mirror and bias).

Slewed codes
------------

The thermometer decode and the splitter bits follow an output code that the
sequencer keeps apart from the code input. slew sets how the output code
follows code. A new code in the middle of a ramp reverses or extends it, and
no code is skipped.

.. list-table::
   :header-rows: 1
   :widths: 10 55 35

   * - slew
     - Output code
     - Ramp from 0 to 255 at 1 MHz
   * - 0
     - takes code at the next rising edge
     - one edge
   * - 1
     - moves one LSB toward code every clock period
     - 255 us
   * - 2
     - moves one LSB toward code every 4 clock periods
     - 1.02 ms
   * - 3
     - moves one LSB toward code every 16 clock periods
     - 4.08 ms

The steps come from a 4-bit divider that runs from the release of the
synchroniser. A step lands on an edge whose count from the last edge with
rst_n or en low, less 2, is a multiple of 1, 4 or 16, so after a change of
slew the first step comes at the new mode's next step edge. A change to 0
jumps to code at the next edge.

In the slewed modes the output code is held at 0 until the output is valid,
57 periods after reset or wake-up (soft start). Until then no unit reaches
iout and the splitter bits stay 0, so no cell that has not yet been
calibrated adds to the output. The first step comes at the divider's first
step edge after the valid moment, which at slew 1 is the next edge.

The iref pin
------------

The mirror's pair is driven from the iref pin through an NMOS follower, so
the pin sits above the pair's gate. Your sink must keep its current with its
terminal at the levels below (iref_pin_v of the cell bench, nominal devices,
CI, extracted mirror).

.. list-table::
   :header-rows: 1

   * - Corner
     - iref pin
   * - slow
     - 0.681 V
   * - tt
     - 0.893 V
   * - fast
     - 1.117 V

At the eight corner crossings (``make crossings``, extracted mirror) the pin
stayed between 0.65 V (ff, 1.62 V, -40 C) and 1.15 V (ss, 1.98 V, 105 C), and
its lowest value over 20 seeds after the start-up wait was never more than
5 mV below its nominal level. The pin is also the dominant pole of the
follower's loop, and the phase margin stays at 58.8 deg or more with 0 to
10 pF from your source (iref_loop bench, extracted mirror, at the crossings).

Transfer
--------

The model computes all 256 codes, each in the phase in which it is measured,
with its parameters taken from block runs that the model bench makes at the
same corner. The transistors are measured at the 31 coarse transitions and
the steps from code 0 to 8 in the whole-DAC bench, where the sequencer runs
in ngspice through d_cosim. INL and DNL are endpoint figures in LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model INL
     - Model DNL
     - Transistors, coarse DNL
     - Model against transistors
     - Transistors, steps 0 to 8
   * - tt
     - 0.007 LSB
     - 0.006 LSB
     - 0.033 LSB
     - 0.027 LSB
     - 0.002 LSB
   * - slow
     - 0.003 LSB
     - 0.004 LSB
     - 0.032 LSB
     - 0.033 LSB
     - 0.003 LSB
   * - fast
     - 0.020 LSB
     - 0.027 LSB
     - 0.032 LSB
     - 0.016 LSB
     - 0.003 LSB

Every entry is the worst magnitude, with nominal devices, from CI. The model
columns are the model bench's all-code sweep (model). The transistors'
coarse DNL is the model bench's own whole-DAC run, which gave the same worst
values as the dac bench (extracted core). "Model against transistors" is the
largest difference of the 31 coarse-transition DNLs, each pair taken in the
same phases (row model_agree, at most 0.1 LSB). The last column is the dac
bench (extracted core).

In the all-code sweep the code advances with the phase, so the units that a
code adds were calibrated at different times before it is read, and droop
(0.26% of a unit over one cycle at fast) moves the INL. With the cells
calibrated in turn this gave a triangle with a period of 33 codes and
0.084 LSB at fast. In the bit-reversed order the ages of the on-units mix
over the cycle and the INL stays within 0.020 LSB. At four of the dac
bench's coarse transitions (39 to 40, 55 to 56, 71 to 72 and 87 to 88) the
spare leaves iout while a unit fresh from its calibration joins it, and the
transistors read about -0.04 LSB there against about -0.005 LSB in the
model, which sets the model's agreement with the transistors at tt and
slow. Most of that is numerical. A dac run at tt with reltol 1e-5 (trtol 7,
on the blocks extracted apart, before the core was assembled) gave a coarse
DNL of 0.013 LSB against 0.037 LSB at the benches' reltol of 1e-4, a
full-scale error of -0.009% against -0.016% and a start-up error of 0.039%
against 0.108%. Every figure of the rows is read at reltol 1e-4, so the
whole-DAC figures carry up to about 0.025 LSB and 0.07% of solver error.

.. image:: dnl_model.png
   :alt: All-code DNL and INL of the model at tt, slow and fast

The DNL plot shows the model over all codes and the transistors at the
coarse transitions, from the CI run at each corner (model bench, drawn by
scripts/model_plots.tcl with ``make plots``). The transistors' transitions are
read in the phases of the dac bench's code sequence, which differ from those
of the all-code sweep.

.. image:: dnl_tt.png
   :alt: Step DNL of the transistors at the typical corner

The step plot shows every measured step of the dac bench at tt with nominal
devices (CI, extracted core, drawn by scripts/plots.tcl).

The whole DAC was also ramped through every code on transistors, once,
outside CI (``make ramp``, 2026-12-25, nominal devices, extracted core).
With slew 1 and code 255 from power-up, the output
code is held at 0 until the valid moment and then steps once a clock period,
so each of the 256 codes is read 0.7 to 0.95 us after its own edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL, worst step
     - INL
   * - tt
     - 0.032 LSB (16 to 17)
     - 0.030 LSB (code 16)
   * - slow
     - 0.040 LSB (16 to 17)
     - 0.041 LSB (code 16)
   * - fast
     - 0.027 LSB (135 to 136)
     - 0.027 LSB (code 136)

.. image:: ramp_dnl.png
   :alt: All-code DNL and INL of the transistors on a slew-1 ramp

The plot is drawn by scripts/ramp_plots.tcl. With the cells calibrated in
turn, an earlier ramp (2026-12-24, extracted array, other blocks schematic)
showed a 33-code INL triangle at the fast corner, 0.091 LSB against the
model's 0.082 LSB. The bit-reversed order removes it, and the INL at fast is
now 0.027 LSB.

Mismatch
--------

Calibration removes the mismatch of the memory devices. What remains per
unit is the spread of the charge injection and droop of each cell, and the
fine steps carry the spread of the splitter's branches. The model bench takes
these spreads from its block runs with the seeds of the row model_mismatch
and draws 200 sets of cell and splitter errors from them.

.. list-table::
   :header-rows: 1

   * - Spread at slow, one sigma
     - Seed 1
     - Seed 2
   * - Hold error of a cell (16 cells)
     - 0.034%
     - 0.038%
   * - First-calibration error of a cell (4 cells)
     - 0.043%
     - 0.029%
   * - Mirror's copy error (8 mirrors)
     - 0.113%
     - 0.059%
   * - Splitter weight of b2 (8 splitters)
     - 0.41% of a unit
     - 0.26% of a unit
   * - Splitter weight of b1
     - 0.26% of a unit
     - 0.25% of a unit
   * - Splitter weight of b0
     - 0.11% of a unit
     - 0.13% of a unit
   * - Worst all-code DNL of 200 draws (model)
     - 0.118 LSB
     - 0.136 LSB

The spreads come from the block runs of the model bench in CI (every block
extracted). The model bench takes the
mirror's spread from a DC set of 8 mirrors, apart from the cell bench's 20
seeds. The worst draws meet the specification's 0.5 LSB (row model_mismatch).
The splitter's own bench, with 20 seeds on the extracted splitter at slow,
gives a b0 branch sigma of 0.34% of a unit and a b2 sigma of 0.43% (a run
outside CI). The b2 figure is near the model bench's, but its b0 figures
from 8 splitters read about a third of that, so the model's draws may
underrate the spread of the smallest branch. Every one of those 60 seeded splitters keeps each
branch within 1.1% of a unit of its share (row split_weights, CI).
The seeded whole-DAC runs of the same CI run gave at most 0.084 LSB at the
coarse transitions and 0.091 LSB on the steps from code 0 to 8 (dac,
extracted core).

The model's draws were set beside seeded whole-DAC runs once, outside CI,
with ``make model-compare`` on 2026-12-25 at commit 3c6f929 (extracted core
in the whole-DAC runs, and the model's block runs on the extracted dm_cell,
steer_cell, mirror, bias and splitter). At each corner the model bench drew
200 sets from each of two seeds, and the dac bench ran the same two seeds.
For every coarse transition the table gives the model's mean and sigma over
the 400 draws and the distance of each seeded transistor run from that mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model mean
     - Model sigma
     - Transistors, seeds 1 and 2
     - Largest distance
   * - tt
     - -0.006 to +0.009 LSB
     - 0.032 to 0.035 LSB
     - -0.080 to +0.055 LSB
     - 2.5 sigma
   * - slow
     - 0.000 to +0.004 LSB
     - 0.036 to 0.038 LSB
     - -0.085 to +0.051 LSB
     - 2.3 sigma
   * - fast
     - -0.025 to +0.015 LSB
     - 0.029 to 0.033 LSB
     - -0.056 to +0.062 LSB
     - 2.2 sigma

No seeded transition lies more than 3 sigma from the model's mean. The
farthest are the four transitions 39 to 40, 55 to 56, 71 to 72 and 87 to 88
at tt and slow (1.9 to 2.5 sigma, both seeds below the mean), the
transitions where the spare leaves iout while a unit fresh from calibration
joins it, which read about -0.04 LSB with nominal devices too and which the
model does not hold. Within one seed the transistors' coarse transitions
share one splitter, so their spread over the 31 transitions is smaller than
the model's spread over independent draws. Two seeds are too few to show
that the model's sigma is right. In the previous comparison (2026-12-25,
calibration in turn, extracted array, schematic mirror and bias) the
farthest seeded transition lay 1.0 sigma from the mean. The whole table,
transition by transition, is written to build/model_compare/model_compare.md.

Error budget
------------

Calibration removes the mismatch of each unit's memory device. The
remaining errors are listed below, per unit and as their effect on the
transfer. The figures are from the CI run's model bench (block runs with the
extracted dm_cell) unless the source says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 30 28 18

   * - Term
     - Per unit
     - Effect
     - Source
   * - Charge-injection mismatch
     - 0.034 to 0.038% sigma at slow, about 0.004 LSB, on a common
       offset of -0.03% (slow) to +0.017% (fast)
     - DNL of a few thousandths of an LSB. The common part is a gain error.
     - model bench, seeds 1 and 2
   * - Droop over one 33-phase cycle
     - -0.007% (slow), -0.058% (tt), +0.27% (fast)
     - INL up to 0.020 LSB at fast in the bit-reversed order, 0.084 LSB
       with the cells calibrated in turn (Transfer)
     - model bench, nominal
   * - Droop, worst change in the droop bench
     - 0.37% at fast, 1.98 V, 105 C (limit 0.5%)
     - reads high, because Magic writes the hold diffusion that S1 shares
       with its dummy about 1.7 times
     - CI, droop, extracted dm_cell, gmin 1e-15
   * - Output impedance
     - 0.002% per volt (units), 0.009 to 0.010% per volt (splitter)
     - under 0.01 LSB over the output swing at code 255
     - model bench, nominal
   * - Fine-splitter mismatch
     - 0.11 to 0.41% of a unit sigma per branch at slow (0.01 to 0.03 LSB)
     - sets the fine steps and most of the coarse-transition spread under
       mismatch
     - model bench, seeds 1 and 2
   * - Mirror's copy error
     - 0.084% (fast) to 0.107% (slow) sigma
     - common to every unit, so a gain error only
     - CI, cell, 20 seeds, extracted mirror
   * - Sampled noise
     - 0.169 to 0.175% rms, about 0.014 LSB
     - random from one calibration to the next
     - CI, noise, estimate

The models of the low-Vt devices carry no GIDL, so the droop at 105 C leaves
out that share of the hold node's leakage.

Output settling
---------------

Code 127 to 128 settles to 0.5 LSB at the output within 65.0 ns (row settle,
dac bench on the extracted core, worst corner of CI). The step includes the
spare swap, which shares the clock edge with the code change.

.. image:: settle_tt.png
   :alt: Output current at the 127 to 128 step, typical corner

Output ripple
-------------

At a constant code the output carries the spare's swap at every clock edge
and the droop of the on-units between their refreshes. The units are
calibrated in bit-reversed order (0, 16, 8, 24, 4 ...), the spare last, so
that the on-units of a middle code are refreshed evenly over the cycle, and
the line at the cycle rate, 30.3 kHz, which a buck regulator's error loop
passes to its output, stays small. The figures below are the current into
the specified load over two calibration cycles at each code, a full cycle
after the code was set (``make ripple``, 2026-12-25, every block extracted on its own before the core,
worst of nominal devices and two fixed seeds at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Code 128
     - Code 255
     - Worst corner
   * - Level read late in each clock, peak to peak
     - 0.041 LSB
     - 0.057 LSB
     - fast (128), tt (255), seeded
   * - Clock averages, peak to peak
     - 0.49 LSB
     - 0.52 LSB
     - fast, seeded
   * - Line at 30.3 kHz, peak
     - 0.015 LSB
     - 0.040 LSB
     - fast, seeded
   * - Line at 60.6 kHz, peak
     - 0.015 LSB
     - 0.037 LSB
     - fast
   * - Line at 1 MHz, peak
     - 0.41 LSB
     - 0.73 LSB
     - fast, seeded
   * - Glitch area of an edge, mean
     - +207 LSB ns
     - +361 LSB ns
     - fast, seeded

The glitch is a few LSB for some tens of ns where the swap moves an on-unit.
It sets the 1 MHz line and the clock averages' spread, is largest at fast
and nearly vanishes at slow (0.018 LSB at 1 MHz, code 128).
With the cells calibrated in turn, the 30.3 kHz line at code 128 was
0.249 LSB at fast and 0.105 LSB at tt, nominal devices (the same target
before the change of order). The model prints the late-read ripple in CI
(rows model_ripple_128 and model_ripple_255, nominal devices, one reading a
period and no edge glitch). At code 128 the late read moves by 0.070 LSB
peak to peak at fast and its 30.3 kHz line is 0.010 LSB (0.006 LSB at tt),
and at code 255 both stay below 0.003 LSB. The model reads the late level only once a period, from
its per-cell droop rates, and its peak to peak at fast is higher than the
transistors' 0.016 LSB.

The drivers of the steering switches run from vdd_steer, which the shutdown
header feeds and 1 pF of MIM holds. When 30 units step from dump to iout
together, as at a code step from 0 to full scale, the rail moves by up to
187 mV at slow, 259 mV at tt and 338 mV at fast (row steer_rail_step, CI,
extracted row, capacitance only). A unit's cascode keeps at least 294 mV of
Vds above Vdsat on iout at the bottom of the output swing (row
steer_cascode), so it stays saturated through the dip.

Power
-----

At code 255 and the typical corner the analog blocks draw 150.2 uW from
vdd, the load current included (row power, CI, dac bench, extracted core).
The sequencer runs in d_cosim without a supply there, so its power comes from
the flow bench: 27.1 uW at the typical Liberty (1.8 V, 25 C) and 1 MHz, a
vectorless estimate with every code bit toggling at an activity of 0.5 and
0.15 pF on every output (CI, flow, routed). The total is 177 uW, against the
specification's 300 uW.

.. list-table::
   :header-rows: 1

   * - Corner
     - Analog at code 255, load included
   * - slow
     - 135.3 uW
   * - tt
     - 150.2 uW
   * - fast
     - 183.5 uW

The logic's cell area is 9059 um2 after the stock flow on sky130hd (127
flip-flops and the clock gate's latch), with a setup slack of 13.4 ns at the slow Liberty and a hold
slack of 0.21 ns at the fast Liberty, both with a 5% derate, and no routing
violation (CI, flow).

Sampled noise
-------------

ngspice has no periodic noise analysis and its devices make no noise in a
transient run, so the noise that a unit samples onto its hold capacitor is an
estimate. The noise bench runs .noise on the closed sampling loop (dm_cell
with its steering cell on refline, fed by the reference mirror), integrates
the noise on the hold node from 30.3 kHz (one refresh in 33 us) to 10 GHz, and
converts it to the unit current through the memory device's gm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold node
     - M1 gm
     - Unit current, rms
   * - tt
     - 171 uV
     - 19.8 uS
     - 0.169% (0.013 LSB)
   * - slow
     - 154 uV
     - 22.8 uS
     - 0.175% (0.014 LSB)
   * - fast
     - 195 uV
     - 17.9 uS
     - 0.174% (0.014 LSB)

The figures are from CI (noise bench, extracted dm_cell, mirror and bias).
They exceed the 0.14% that the DNL budget holds for sampled noise, which the
stretch row sampled_noise prints, but a coarse transition that combines four
unit errors still moves by only about 0.03 LSB rms.

The estimate is conservative. It counts the memory device's flicker noise
as if it were sampled and read independently, although the part below the
refresh rate is common to sampling and reading and cancels.

Layout
------

.. image:: unit_array.png
   :alt: Unit array layout

The unit array (637 x 28.2 um) holds the 33 cells in one row, with a dummy cell
at each end and dummy MIM strips along both long edges::

    D 30 28 ... 2 0 32 31 1 3 ... 29 D

The spare (32) and unit 31 sit at the centre, and consecutive thermometer
units lie on alternate sides, so that a linear gradient of the residual
injection and leakage cancels along the code. DRC is clean in the kit's
KLayout deck and in Magic's full rules, and LVS matches (CI,
signoff/unit_array.toml). Antenna and density rules were not run.

.. image:: ref_mirror.png
   :alt: Reference mirror layout

The reference mirror (406.1 x 118.4 um) sets its pair in two rows of six
single-finger 40/20 devices with a dummy at each end. Each stack position
pairs an input and an output device side by side, mirrored about the centre,
so both sides share one centroid. The copy error over 20 seeds is within
0.29% at tt, slow and fast (row mirror_copy, CI, extracted). The six MIM
squares on iref sit under the pair, with the MOS capacitor under them.

.. image:: cas_bias.png
   :alt: Cascode bias layout

The bias (83.8 x 17.35 um) keeps each replica in the orientation of the
device that it copies. It leaves the unit's memory device about 200 mV of Vds
above its Vdsat at tt, slow and fast (row bias_headroom, CI, extracted).
Both blocks are DRC clean in both decks and match in LVS (CI,
signoff/ref_mirror.toml and signoff/cas_bias.toml).

.. image:: steer_row.png
   :alt: Steering row layout

The steering row (672.0 x 18.6 um) sits on the array's top edge with its 35
columns in the array's order, so each top node joins its four switches by
abutment. iout, refline, nsplit, dump and vss run along it on metal 2, the
selects arrive on metal 1 at its top edge, 1.6, 5.8 and 10.0 um into each
column, and the header, the en inverter and the 1 pF MIM on the drivers'
rail sit beyond the right dummy. Within the row no select line comes nearer
a hold capacitor than the row's bottom edge.

.. image:: splitter.png
   :alt: Splitter layout

The splitter (111.7 x 10.5 um) sets its eight 1/8 units in one row,
D MU1 MU5 MU2 MU7 MU8 MU3 MU6 MU4 D, so that the b2 and b1 units share the
row's centre. Both blocks are DRC clean in both decks and match in LVS (CI,
signoff/steer_row.toml and signoff/splitter.toml). The runs between the
core's extraction replaces every estimated load, and it gives capacitance
only, so the rail vdd_steer and the dump strap, each with about 200 Ohm of
metal 2 between the ends of the row, are simulated without it.

.. image:: laocalidac_core.png
   :alt: Core layout

The core (1098.1 x 118.8 um, 130,470 um2) sets the steering row on the
array and the mirror at the array's left end, with the bias and the
splitter above the mirror's right part and a 20 um channel of metal 3
tracks between them and the array. Every digital input is a pin on the top
edge: the selects at 1.6, 5.8 and 10.0 um into each column, each sample at
16.9 um into the column left of its cell, and en and the three bits one
column left of the array. vdd, vss, iref and iout are metal 3 pins on the
bottom edge, at the channel. The core is DRC clean in both decks and matches
in LVS, and its abstract (build/layout/laocalidac_core.lef, written by
Magic) passes sign-off's LEF check against the layout (CI,
signoff/laocalidac_core.toml). Through the drawn core, unit 30 in the column
next to the mirror and unit 29 at the array's far end calibrate to within
0.41% of the current out of iref, at worst at fast (row core_units, CI, core bench,
extracted core, nominal devices).
