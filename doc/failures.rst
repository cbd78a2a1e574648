Design failures
===============

Each note gives what failed, why, and what was changed.

Dump switch current read as 5 nA while sampling
-----------------------------------------------

The cell bench first reported about 5 nA in the dump switch of the cell under
calibration, and 0.5 uA in its out switch, although both gates sat at 0 V. The
currents were trapezoidal-rule ringing in the zero-volt meters on stiff nodes,
not conduction. An operating point with the same gate levels gave 1 pA. The
transient benches now use Gear integration (``method=gear``), and the dump
current reads 3 to 10 pA at the three corners.

Whole-DAC bench crashed ngspice before the transient
----------------------------------------------------

ngspice 45 crashed with a segmentation fault on any arithmetic between two
vectors in the control block of the whole-DAC deck before its first analysis
(for example the stop time computed from two ``.csparam`` values). The stop
time is now computed as one ``.csparam`` expression, and every other vector
expression follows the transient.

Sequencer never left its unknown state
--------------------------------------

In the first whole-DAC run, rst_n rose with the supply and was already high at
the first clock edge. The co-simulated logic starts with unknown registers and
saw no falling edge on rst_n at time 0, so the reset synchroniser stayed
unknown, no cell went on refline and refline rose to vdd. The bench now holds
rst_n low until 4 us, over the first clock edges, as a power-on reset does.
Note that the sequencer needs rst_n low during at least one rising clock edge
after power-up.

Wide ports through the Icarus bridge
---------------------------------------

ngspice's Icarus bridge stores each port in one 32-bit word, and a 33-bit port
hung ngspice. The co-simulation top ``laocalidac_seq_cosim`` splits each
33-bit bus into the spare and 32 unit bits; synthesis uses
``laocalidac_seq`` itself.

Reference mirror copy error above its budget
--------------------------------------------

The mirror pair was first drawn at 1000 um2 a device, and the cell bench
showed a mirror copy sigma near 0.45% at the typical corner, three times the
0.15% budget, with one seed of 20 at slow outside the 1% limit of the
calibrated error. The iref pin must stay above about 0.3 V at slow, which caps
the pair's overdrive near 0.15 V, and the kit's pfet_01v8 bins stop at
L = 20 um. The pair was doubled to 2000 um2, which left the copy sigma near
0.3% to 0.45% over the corners. The pair now runs in strong inversion on a
level-shifted gate, with four 40/20 devices in series a side, and its copy
sigma is 0.10% or less at every corner (see the README).

The larger pair doubles the mirror's gate capacitance, so the reference
settles more slowly after power-up. In the cell bench at slow, a cell
calibrated 16 us after the start of the supply ramp came out 5.3% high
(first_cal_error_pct), while the second calibration at 20 us was within
0.08%. The whole-DAC bench releases reset at 4 us, so cell 0 first calibrates
at 20 us. The start-up wait is now 24 clocks, set with rst_n released right
after the first clock edge, and the cell bench's first calibrations follow
the sequencer's timing (row first_cal).

Whole-DAC measurement read the wrong edges
------------------------------------------

The first whole-DAC readings took the start of phase 1 from the first time
sample1 crossed vdd/2. While the sequencer's outputs were unknown, the bridges
drove them to exactly vdd/2, so the crossing came at the first clock edge. The
deck now uses 0.7 vdd. The settling window also started 2 ps after the 127 to
128 edge, because the time index was rounded down, and the measurement
refused it. The window now starts one sample earlier.


Cascodes set a third of the old mirror's copy error
---------------------------------------------------

The 2000 um2 mirror's copy sigma in the cell bench was about 1.45 times what
the threshold mismatch of the pair alone predicts. The models that are
simulated give pfet_01v8 threshold mismatch only, 5.856 mV um, so the excess
came from elsewhere. The cascodes were 10/1 devices with a 1.85 mV offset each,
and the pair, at 0.27 V of Vsd, changed its current by about 0.8% per volt of
drain voltage. Sixty seeded copies of the pair alone gave 0.26% at slow, and
with the cascodes 0.33%. The new cascodes are 40/2 low-Vt devices, and the
stacked pair has 0.15 V more Vsd than its last device needs.

Cascode bias of the level-shifted pair
--------------------------------------

With 0.30 V of overdrive at slow, a pfet_01v8 replica at four times the pair's
current density would need vcasp below 0 V at 1.62 V, and pfet_01v8 cascodes
need 1.3 V of Vsg at slow with the body on vdd. In the first level-shifted
mirror vcasp sat at 17 mV at slow, and at fast the input cascode fell into
its linear region, so the input and output stacks differed by 0.13 V of Vsd.
The cascodes are now low-Vt devices, each in its own well with the body on its
source, and vcasp comes from a low-Vt diode in strong inversion, a replica of
the cascodes whose overdrive follows the pair's with mobility. The pair then
has 0.41 V (slow) to 0.60 V (fast) of Vsd, and the systematic copy error is
under 0.01% at the three corners.

Level-shift loop with a small pin capacitor
-------------------------------------------

With 3.3 pF of MIM on the iref pin and no source capacitance, the level-shift
loop had 20 to 27 degrees of phase margin. The pair is 80 um long as a stack
of four devices, and its channel acts as a distributed RC line whose phase
lag reaches tens of degrees at a few hundred kilohertz. The pin now carries
11 pF, which puts the crossover near 120 kHz and the margin at 62.6 degrees at
fast with no source capacitance.

Loop bench's probe formula
--------------------------

The loop bench combined its voltage and current injections by a formula that,
on a two-pole test loop with a known gain of 90.9 and 12.1 degrees of margin,
read 6 dB and 13.7 degrees. Both benches now combine the two return ratios as
Middlebrook does, which reads the test loop exactly. The sampling loop's
margin did not move (82.4 degrees at slow), because its injection point has a
high impedance on both sides.

Planted droop fault no longer reached the simulation
----------------------------------------------------

Once dm_cell was drawn and its layout key given, the cell, droop and loop
benches simulated the extracted cell, and the fault wide_s1, which widened S1
in the schematic alone, left droop at 0.36% at fast, under its 0.5% limit.
The cell has no room beside the dummy for a 4 um switch, so the patch now
widens S1 in the schematic and in the layout, where the wider device is moved
under the hold capacitor. LVS of the patched copy matches, and droop reads
1.04% at fast.

Sequencer not found from a folder with capitals
-----------------------------------------------

The d_cosim test failed in a clone under a folder named with capital letters,
because ngspice lowercases every .model line, quoted strings included, so the
absolute path to the compiled sequencer pointed at a folder that did not
exist, and the sequencer's outputs never moved. The subcircuit now opens
laocalidac_seq.vvp from the run folder, and the whole-DAC deck copies it
there with a shell command in its control block, which keeps its case and
runs before the analysis opens the file.

Sampled noise above its budget
------------------------------

The noise bench's estimate of the noise that a unit samples is 0.166% rms at
tt, 0.178% at slow and 0.171% at fast, above the 0.14% that the DNL budget
holds for it. About 63% of the noise power at tt comes from the memory
device itself, mostly its flicker noise, and about 21% from the mirror's
output stack. Nothing was changed. The figure is 0.014 LSB rms for one unit,
and every measured DNL stays below 0.05 LSB, so the budget's margin absorbs
it. The estimate also counts flicker noise that partly cancels between
sampling and reading. The stretch row ``sampled_noise`` prints it.

Fine steps of the splitter stalled the block run
------------------------------------------------

A transient block run with four splitters on one vsplit line stalled ngspice
at 26 iterations a time point whenever a bit changed, because each change
pulled vsplit down by 0.13 V and it recovered over about 0.5 us. The model
bench now takes the splitter's weights and slope from DC operating points of
mirror, cell and splitter sets. The dip itself is not in the model. The whole
DAC has one splitter on vsplit, and its dip was not measured apart. The dac
bench reads each code 0.7 to 0.95 us after the edge, so its fine steps hold
whatever the dip leaves by then.

Gated sequencer skipped its first reset in Verilator
----------------------------------------------------

With the clock gate in place, the sequencer bench failed 511 checks in the
first reset only. Verilator starts every variable at 0, so the synchroniser's
output reset_n never fell and the flip-flops behind it missed their
asynchronous reset. Before the gate they took the reset at the first clock
edge, but the gated clock does not reach them until the synchroniser has
released. Silicon flip-flops and Icarus, which starts them unknown, both
apply the reset. The bench now sets the synchroniser at time 0 as a power-up
state, so the first reset has a falling edge as every later one does.

Reference drew more without I_REF than in operation
---------------------------------------------------

With en high and no I_REF, the iref pin rose toward vdd, the follower pulled
the pair's gate up, and its 20 kOhm tail carried (vdd - Vgs) / 20 kOhm: 59 uA
at tt, 76 uA at fast and 42 uA at slow, against 30, 47 and 16 uA in operation
(block runs of mirror, bias and one cell, schematic). A first detector cut
the tail once a low-Vt pfet saw the pin within about 0.4 V of vdd. Its
operating point was right, but from a wake-up without I_REF the pin crept up
on the pair's subthreshold current, and the tail stayed closed for 40 us at
fast and up to 0.5 ms at slow. The tail switch is now closed by det, which a
2/20 copy of the pair current (MSENSE) holds high in operation, a normal-Vt
pfet on the pin (MDET) holds high from power-up until the pin rises, and a
low-Vt nfet on the pair's gate (MDETPULL) pulls low once the pair current has
fallen to a few percent. The opening tail lets the gate rise further, which
latches det low. The supply then falls to 1 uA or less within about 10 us of
en at tt and at fast. At slow the gate rises slowly in the cold, and the
tail stays closed for about 50 to 100 us (block runs).

That left the shutdown bench's window, 8 to 10 us after en, at 20.3 uA at
slow against 16.0 uA in operation. The latch is gone. The tail is now a 1:10
nfet copy of the diode MTD, into which a 4/20 pfet on the pair's gate senses
0.85 to 0.89 uA, so the tail carries 9.2 to 9.7 uA in operation and falls
with the pair current once the pin rises. MDET, now 0.42/8 with its gate on
iref_sense, feeds MTD while the pin is low. The tail's feedback raised the
loop's crossover from about 120 kHz to 155 kHz and cut the phase margin at
fast to 48 degrees, so an 80/20 pfet capacitor on iref brings it back to
63 degrees at every corner (iref_loop bench, schematic). With the same
window the supply without I_REF reads 9.7 uA at slow against 19.1 uA in
operation (shutdown bench, schematic mirror).

Supply fell slowly after shutdown from operation
------------------------------------------------

With en falling from operation, the analog supply fell as 1/t, 1.2 uA 2 us
later and 0.17 uA 10 us later at slow (block runs of mirror, bias and one
cell). A pull-up on cas_bias's bias node alone changed nothing. A pull-up on
pmir alone brought the supply to 0.38 uA 2 us later and 0.011 uA 10 us
later, so the node was pmir, the gate of MPMIR and its sixteen copies. With
MNMIR off, only MPMIR's own weak-inversion current charged that gate, and the
copies followed. MOFFMIR, a 0.42/1 pfet on en_on, now pulls pmir to vdd in
shutdown.

Mirror layout failed the well-tap rule
--------------------------------------

The first Magic DRC run of the reference mirror failed LU.3 (p-diffusion
within 15 um of an n-tap) 41 times along the pair's bottom row, up to 17 um
from the only tap above the array, with the MCAP parts and MDET also too far
from their taps. A tap now runs along the bottom of the pair's well as well,
split at the centre where pgate comes down, each MCAP part has a second tap,
and the sense devices' well tap is a bar along the top of that well.

The same rule failed again when the pair was redrawn with single 40 um
fingers, because taps above and below a 40 um device leave its middle more
than 15 um away. Tap strips now run between all the pair's columns and at
both ends. The redraw also showed that the placing procedure in
layout/draw.tcl searched for a device's diffusion only within 20 um of the
generated cell's origin, so a 40 um device landed 0.09 um off centre. It now
searches the whole generated cell, which leaves every smaller device where
it was (unit_array, cas_bias and ref_mirror pass DRC and LVS again).

Bias bench stopped on its replica's top node
--------------------------------------------

The first run of the bias_levels bench stopped with "Timestep too small" at
the replica unit's drain. An ideal 2 uA source fed the top node, which had no
other path while vcasn was still low, because pmir takes 8 to 12 us to come
up on 0.25 uA at slow. The source now gives way as the top node nears vdd.

Steering drivers leaked in shutdown
-----------------------------------

The first shutdown run at fast drew 7.7 uA with en low, against 5 uA allowed.
Each steering cell's drivers, with their L = 0.15 um devices, leak about
0.23 uA at 1.98 V and 105 C with every select low. The 33 steering cells now
take their supply through a 20/0.5 pfet header that en opens, which brings the
shutdown current at fast to 0.28 uA (shutdown bench).

Held current moved with the read level at fast and cold
-------------------------------------------------------

At ff, 1.98 V and -40 C (res and cap low) the cell bench read a hold error of
+0.267% with nominal devices, above the 0.2% common offset that the error
budget holds for injection and droop, and seeded runs reached a cal_error of
0.669%. A run at that corner split the offset (nominal devices, extracted
dm_cell). The hold node moved by only +0.008 mV when S1 opened, and a read
with the load at the calibration level of the top node gave +0.010%, so
charge injection after the dummies and droop during the read add about
0.01%. The rest came from the cell's output impedance. The top node sits at
0.758 V while the cell calibrates on refline and at 1.068 V while it is read,
and the memory device then had only 0.167 V of Vds, because cas_bias sets
vcasn from a triode resistor that is lowest at fast, cold and high supply.
M1 sat at the edge of its linear region, so the 2.2 mV that its drain moved
through the 1/0.5 cascode changed its current by 0.26%. Over the crossings
the memory device's Vds at calibration ranged from 0.167 V to 0.556 V.

The cascode M2 is now 4/1. Its lower Vgs lifts M1's drain by 59 mV at that
corner and its gain is about four times higher. The hold error there is
+0.098% with nominal devices and +0.083% as the mean of 20 seeds, with a
worst cal_error of 0.435%. The array bench's array_injection at fast moved
from -0.091% to -0.130%, inside its 0.2% limit. A longer out switch in
steer_cell, which would lower the read level instead, was tried with L = 1,
2 and 4 um and was not kept. The top node moved down by at most 0.1 V, and at
ss, 1.62 V and 105 C, where M1 already has 0.556 V of Vds, the lower top node
left M2 so little Vds that a read at the calibration level moved by -0.51%.

Whole-DAC runs slowed behind the steering header
------------------------------------------------

With the steering cells' drivers fed through the shutdown header alone, one
whole-DAC run at tt took 8.3 CPU minutes against 6.6 without the header, and
a clean-clone CI run took 190 CPU minutes. Every select edge drew its
driver's current through the header, so the undecoupled rail, which also
sets the on-switches' gate level, moved at every edge and ngspice cut its time
steps. A 1 pF MIM capacitor on the rail brings the run to 6.8 CPU minutes
with the same figures at tt (dnl_coarse_lsb 0.01163 LSB both ways), and the
seeded coarse DNL in CI fell from 0.052 to 0.061 LSB to 0.027 to 0.039 LSB.
CI still takes 155 CPU minutes against 150 (signoff/pending).

CI over its CPU budget with the drawn mirror
--------------------------------------------

The first CI run with the drawn mirror and bias took 176 CPU minutes (40.5
minutes wall) against 150. Magic writes every finger of a multi-finger
device as its own instance, so the extracted mirror, drawn with four
fingers to each 40/20 device, held 82 transistors against 31 in the
schematic. A cell-bench run took 24.5 s of ngspice against 18.7 s with the
fingers merged by hand in the same netlist, and every cell, shutdown and
whole-DAC run paid for it. Whole-DAC runs also slow each other through
memory: one took 6.9 CPU minutes with two side by side, 7.9 with four and
8.5 with eight (dac bench at tt). The pair and the cascodes are now single
40 um fingers and the follower has two, so the extracted mirror holds 33
transistors, and sign-off runs at most four simulations at once unless JOBS
is set. The next CI run took 153 CPU minutes, still 3 over the budget. Each finger of the four-finger mirror also drew its own mismatch,
which put its extracted copy sigma at 0.059% to 0.074% against 0.09% to
0.11% on the schematic. The single-finger mirror reads like the schematic.

Calibration in turn put a 30.3 kHz line on the output
-----------------------------------------------------

With the cells calibrated in the order 0, 1, 2 ... 32, the sixteen on-units
of code 128 were all refreshed in phases 0 to 15 and then aged together for
17 phases, and the spare's swap moved an on-unit at every edge of the first
half of the cycle only. The clock averages at code 128 therefore stood about
0.14 LSB higher in phases 0 to 15 than in the rest of the cycle (ripple
bench, tt), a line at the cycle rate of 30.3 kHz that a buck regulator's
error loop passes to its output. The sequencer now takes the units in
bit-reversed order of the phase (0, 16, 8, 24, 4 ...), the spare last, so
the on-units of every middle code are refreshed every other phase. The
sequencer bench, the model, the dac and ramp decks (which find the first
full cycle from the cell of phase 1, now cell 16), the dac bench's report of
swapped units and the planted fault spare_late follow the new order.

Extracted steering cell read as dump current in the cell bench
---------------------------------------------------------------

With the drawn steer_cell in the cell bench, the dump current of the cell
under calibration read 1.54 nA at fast against the row's 1 nA
(dump_off_sampling), and 0.010 nA with the schematic cell. The current was a
tail with a 35 ns time constant after the edge that brings the cell onto
refline, settling to 9.7 pA. The fixture tied the cell's nsplit port to its
dump node, as for a thermometer unit, but the drawn cell's nsplit port is
the row's nsplit strap, which runs beside refline with 1.57 fF between them,
so refline's settling was read as dump current. The fixture now holds nsplit
on its own at 0.75 V, about vsplit less a split unit's Vgs, and the row reads
0.118 nA at fast.

Sample feed-throughs pull refline as each unit stops sampling
--------------------------------------------------------------

Each sample line reaches its cell on a metal 1 feed-through down the column
beside it, so that every digital pin sits on the core's top edge, and the
feed crosses the array's and the row's refline straps on its way. The core's
extraction puts 0.119 fF between each sample line and refline. The line's
falling edge, which ends its cell's sampling, pulls refline down while the
cell's switch opens, so every unit holds a slightly low gate. Every unit
then reads about 0.10% low. This is a gain error common to all units, and
DNL does not see it. In the core bench at tt (nominal devices) the units
read -0.196% against the current out of iref, and -0.096% with the 33
couplings deleted from the extracted netlist. The whole DAC's full-scale
error moved from -0.016% to -0.123% at tt and from -0.192% to -0.319% at
fast. A crossing that dips into local interconnect under a metal 1 patch
on vss, at each refline strap, would shield it. That change is not drawn,
and the figures in the README and the datasheet hold the coupling.
