# laocalidac

laocalidac is an 8-bit current-sink DAC for the SKY130 process. It sets the
reference current of a buck regulator's error loop. Code 255 sinks
31.875 x I_REF, so 63.75 uA with the nominal I_REF of 2 uA, and one LSB is
I_REF/8.

The five MSBs switch 31 thermometer units and the three LSBs split a 32nd
unit. Every unit is a dynamic current mirror. Its memory transistor is
diode-connected onto the reference line through a sampling switch, settles to
I_REF, and then holds its gate voltage on a MIM capacitor while it sinks that
current into the output. A spare cell takes the place of each unit while the
unit is recalibrated, so the 33 cells are refreshed one per clock period and
every unit is recalibrated every 33 us at 1 MHz. The units are taken in
bit-reversed order (0, 16, 8, 24, 4 ...), the spare last, so that the
on-units of a middle code are refreshed evenly over the cycle. Random mismatch of the unit
transistors is calibrated out. What remains is the copy error of the
reference mirror, common to all units, and the charge injection and droop of
each cell.
The datasheet, doc/datasheet.rst, gives the transfer, the error budget and
the conditions of use.

## Block diagram

```
 iref (2 uA drawn by an external sink, 15 to 18 pF on chip)
   |  NMOS follower to the pair's gate
 [ref_mirror]  cascoded PMOS 1:1 ---------- refline ----------+---------------------+
   | bias copy on the shifted gate                            | ref switch          | sampling switch S1
 [cas_bias] -> vcasp (back to ref_mirror), vcasn, vsplit  [steer_cell k] -- out --> iout ---+--- load
                                                              |  top[k]   -- dump --> vdd
                                                          [dm_cell k]     -- split -> nsplit -> [splitter] b2 b1 b0 -> iout
                                                           x33: units 0..30 thermometer,                   remainder -> dump
                                                           unit 31 feeds the splitter, cell 32 is the spare
 clk, rst_n, en, slew[1:0], code[7:0] -> [laocalidac_seq] -> sample[32:0], sel_out/sel_ref/sel_split[32:0], b[2:0]
```

| Block | Source | Contents |
|---|---|---|
| ref_mirror | xschem/ref_mirror.sch, layout/ref_mirror.tcl | pfet_01v8 pair of four 40/20 devices in series a side (3200 um2), its gate driven from iref by a low-Vt NMOS follower whose tail is a 1:10 copy of a sense of the pair current, low-Vt cascodes, 11 pF of MIM and an 80/20 pfet capacitor on iref, a bias copy for cas_bias, and the shutdown devices (gate pull-up, iref clamp, sense switch) |
| cas_bias | xschem/cas_bias.sch, layout/cas_bias.tcl | vcasp from a low-Vt replica of the mirror's cascodes, vcasn from a replica of the unit stack, vsplit from a replica of the splitter, each pulled to its off level while en is low, and the replicas' own mirror gate pulled off |
| dm_cell | xschem/dm_cell.sch | Memory nfet_01v8 1/2, cascode 4/1, 0.51 pF MIM hold capacitor, complementary low-Vt S1 with half-size dummies, local drivers |
| steer_cell | xschem/steer_cell.sch, layout/steer_row.tcl | Switches to refline, iout, dump and nsplit; dump is the NOR of the other roles; every role change is make-before-break |
| steer_row | spice/steer_row.spice, layout/steer_row.tcl | 33 steer_cell and two end dummies at the array's pitch, with the header that en opens on the drivers' rail vdd_steer and its 1 pF MIM, typed out by spice/steer_row.tcl |
| splitter | xschem/splitter.sch, layout/splitter.tcl | Eight common-gate units grouped 4-2-1-1 with two-way switches; the remainder goes to dump |
| unit_array | spice/unit_array.spice, layout/unit_array.tcl | 33 dm_cell, two end dummies and 70 dummy MIM capacitors in the edge strips, typed out by spice/unit_array.tcl and drawn by the Magic script |
| laocalidac_core | spice/laocalidac_core.spice, layout/core.tcl | Every analog block (ref_mirror, cas_bias, unit_array, steer_row, splitter) with the straps between them, drawn by the Magic script, which also writes its LEF |
| laocalidac | spice/laocalidac.spice | Top level, written by hand: the core and the sequencer |
| laocalidac_seq | rtl/laocalidac_seq.sv | Reset synchroniser and clock gate, start-up wait (parameter WAIT_CLOCKS, 24), 33-phase counter with the bit-reversed order of cells, output code with slew and soft start, thermometer decode, spare substitution, glitch-free sample timing, outputs cleared by en |
| laocalidac_model | rtl/laocalidac_model.sv | Real-number model of the analog part, driven by the sequencer's outputs: each cell's held current with its hold error, droop and output slope, the splitter's measured weights, and the load line |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground; one supply for analog and logic |
| iref | in | Reference current, 2 uA drawn out of the pin by your sink. The pin sits at 0.68 V (slow), 0.89 V (typical) and 1.12 V (fast), and between 0.65 V and 1.15 V at the eight corner crossings (iref_pin_v of the cell bench, nominal devices, extracted mirror), so the sink must keep its current with its terminal at 0.6 V or above. Your source may add 0 to 10 pF to the pin |
| iout | out | Current sink, code x I_REF/8. Load it with at most 11 kOhm to vdd, so that it stays above 0.9 V at code 255 |
| clk | in | 1 MHz, 50% duty |
| rst_n | in | Asynchronous reset, active low. Hold it low over at least one rising clk edge once the supply is up. You can release it right after that edge |
| en | in | Enable, active high. Low is shutdown: every cell goes to dump at once, the logic's clock stops, the reference and the bias turn off, iref is held at vss and iout sinks nothing. Hold it low over at least one rising clk edge. Its release runs the start-up path, as rst_n does, and the output is valid 57 clock periods after the last rising clk edge at which en was low |
| slew[1:0] | in | Registered with code. 0 applies code at the next edge, and 1, 2 and 3 move the output one LSB toward code every 1, 4 or 16 clock periods, from 0 after reset or wake-up (soft start) |
| code[7:0] | in | Registered on the rising edge of clk |

## Operation

During reset and the start-up wait, cell 0 samples on refline continuously,
so refline never floats and the reference can settle. The wait is
WAIT_CLOCKS = 24 clock periods from the rising clk edge over which rst_n was
low, two of which synchronise the release. Then phase p (0 to 32) puts one
cell on refline for one clock period, with its sampling switch closed during
the high half of clk. Phases 0 to 31 take the units in bit-reversed order of
p (cell 0, 16, 8, 24, 4, 20 ... 31), and the spare takes the role of that
unit; phase 32 takes the spare. At a middle code the on-units are then
refreshed every other phase instead of one after another in the first half
of the cycle, which keeps their summed droop and the spare's swap from
putting a line at the cycle rate, 30.3 kHz, on the output. The output
is valid 57 clock periods after that edge (24 for the wait and 33 for one
full cycle), with I_REF present.

The reference settles 21.0 us after the start of a 2 us supply ramp at slow,
and 24.4 us with 10 pF on iref (cell bench, extracted mirror), while cell 0
samples until 26.5 us when rst_n is released right after the clock edge at
2 us. The wait therefore holds 2 clock periods of margin with a 10 pF source
and 5 with 2 pF.

### Reference mirror

The mirror's random copy error enters every unit and no calibration removes
it, so it sets most of the calibrated unit error. The pair's gate is driven
from the iref pin through a low-Vt NMOS follower, which puts the gate about
0.52 V below the pin, and the pair runs in strong inversion. Each side is
four 40/20 pfet_01v8 in series, because the simulated models stop pfet_01v8 at
L = 20.2 um. The follower's tail is a 1:10 nfet copy of a 4/20 pfet on the
pair's gate, so it follows the pair's current and carries 9.2 to 9.7 uA at
the three corners. The all-off state can't hold with I_REF present, because
your sink then pulls the pin low, and a 0.42/8 pfet on the pin feeds the tail
while the pin is low. The level shift makes the iref pin the dominant pole
of a loop. The tail's feedback raises that loop's gain about 1.3 times, and
11 pF of MIM with an 80/20 pfet capacitor under it (3.8 to 6.8 pF) keep the
loop stable with any source capacitance from 0 to 10 pF.

| Corner | Pair Vsg | Overdrive | gm/I | Pair gate | iref pin | Copy sigma, 20 seeds |
|---|---|---|---|---|---|---|
| slow | 1.468 V | 0.30 V | 6.3 /V | 0.152 V | 0.681 V | 0.110% |
| tt | 1.397 V | 0.34 V | 5.5 /V | 0.403 V | 0.893 V | 0.097% |
| fast | 1.309 V | 0.37 V | 4.9 /V | 0.671 V | 1.117 V | 0.086% |

The pair's gate is from block runs (schematic), the iref pin from the cell
bench (nominal, extracted mirror), and the sigma is that of mirror_error_pct
over the 20 seeds of the cal_error row (CI, extracted mirror).
The pair's Vsd stays 0.14 V (slow) to 0.25 V (fast) above its Vdsat, with
vcasp from a low-Vt replica of the cascodes. The follower's tail draws
9.7 uA at slow, 9.2 uA at tt and 9.4 uA at fast, and its sense 0.85 to
0.89 uA (block runs, schematic), so the two take 18 uW at tt, where the
earlier 20 kOhm tail took 38 uW.

In simulation the sequencer runs as RTL in Icarus through ngspice's d_cosim.
Its outputs reach the analog cells through XSPICE bridges with 1 ns edges,
which stand in for the standard-cell output stages, so the dac bench's power
figure leaves out the logic and the logic's own gate delays are not simulated
there. The flow bench gives the logic's power and area (the power row in the
Results table), and the gate-level check of the sample timing is in
tests/test_seq.tcl.

The real-number model (rtl/laocalidac_model.sv) is driven by the sequencer's
outputs and en. Each cell holds I_REF x (1 + copy error + its hold error) from the
fall of its sample, loses current with the time since then (droop), and
moves with the iout voltage. The first calibration of each cell after
start-up or wake-up begins from an empty hold capacitor and takes the
first-calibration error instead of the cell's hold error. In shutdown the
model's output is zero and every cell loses its calibration. The cell on split adds the splitter's measured
weights of its current, and the load line sets the iout voltage. The model
bench takes every parameter from block runs at the same corner.

A code change takes effect at the next rising edge of clk, on the same edge
as the spare swap, and settles within 50 ns at the typical corner.

### Shutdown and wake-up

With en low the DAC is shut down. The sequencer clears every sample and
select at once, without waiting for a clock, so every cell goes to dump. It
also holds its reset synchroniser cleared, and a latch-based gate stops the
clock of every other flip-flop. The gate opens at the second rising edge after
a release of rst_n or en, so the roles keep their reset state (cell 0 on
refline, unit 31 on split) for the first period of the wait.

While en is low, local inverters in ref_mirror and cas_bias cut the pair's
current sense, which empties the follower's tail, pull the pair's gate and
vcasp to vdd, pull the gate of cas_bias's own pfet mirror to vdd, and pull
vcasn and vsplit to vss. With vcasn at vss every unit's cascode is off, so no
cell sinks current whatever its hold capacitor holds. An nfet clamp (1/8)
holds iref at vss, so your sink can't pull the pin below vss. Its leakage
with en high is 6.6 pA at fast, 0.0003% of I_REF. A 20/0.5 pfet header cuts
the supply of the steering cells' drivers, which would otherwise leak 7.5 uA
at fast.

When en falls from operation, the supply drops to its shutdown level within
4.0 us at the three corners and 4.3 us at the crossings (stop_time_us of
the shutdown bench, from the fall of en one period after the valid moment until the analog supply is within 0.1 uA of its
level in shutdown). Most of that time goes into the discharge of the on-chip
capacitance on iref through the clamp, because the MOS capacitor's current
comes from vdd: 2 us after en the supply read 1.07 uA with it and 0.38 uA
without it (block runs, slow). Without the pull-up on cas_bias's
mirror gate, that gate rose in weak inversion on its own diode and its sixteen
copies drew a current that fell only as 1/t, 1.2 uA 2 us after en and
0.17 uA 10 us after (block runs, slow).

The follower's tail is a copy of the pair's own current, so with en high and
no I_REF the reference draws nothing once the pin has risen. The pin then
rises to vdd through the pair's input side, the follower pulls the pair's
gate up, and the tail falls with the pair current. A small pfet on the pin
feeds the tail while the pin sits low, which starts the reference at
power-up and wake-up.

Wake-up is the start-up path. Cell 0 samples on refline from the rise of en,
the wait counts WAIT_CLOCKS periods from the last rising edge at which rst_n
or en was low, and the output is valid 57 periods after that edge. The hold
capacitors drain in shutdown, so the first cycle after wake-up calibrates
every cell from empty, as after power-up. Hold en low over at least one
rising clk edge, as you would rst_n.

### Slewed codes

The sequencer keeps the output code, which the thermometer decode and the
splitter bits follow, apart from the code input. slew is registered with
code:

| slew | Output code | 0 to 255 at 1 MHz |
|---|---|---|
| 0 | takes code at the next rising edge | one edge |
| 1 | moves one LSB toward code every clock period | 255 us |
| 2 | moves one LSB toward code every 4 clock periods | 1.02 ms |
| 3 | moves one LSB toward code every 16 clock periods | 4.08 ms |

A new code in the middle of a ramp reverses or extends it, and no code is
skipped. The steps come from a 4-bit divider that runs from the release, so a
step lands on an edge whose count from the last edge with rst_n or en low,
less the two synchroniser clocks, is a multiple of 1, 4 or 16. A change of
slew takes effect at the next edge. Between slewed modes the next step comes
at the new divider's next step edge, and a change to 0 jumps to code.

In a slewed mode the output code is held at 0 until the output is valid,
after reset and after wake-up alike (soft start). No unit then reaches iout,
and unit 31's splitter bits stay 0, until every cell has been calibrated
once. The first step comes at the divider's first step edge after the valid
moment, which at slew 1 is the next edge.

## Layout

The unit array is drawn by a Magic Tcl script (layout/unit_array.tcl, run by
`make layout`) from the kit's device generators. Each cell is 18.2 x 19.4 um,
with its 0.5 pF MIM hold capacitor over its own transistors. The halves of S1
share their hold-side diffusion with their half-size dummies, and M1 and M2
have one orientation in every cell. Refline, vcasn, vdd and vss run as metal 2
straps through every cell, so the 35 cells abut in one row of 637 x 28.2 um.

The spare sits at the centre with unit 31 beside it, and the thermometer
units are placed in pairs about the two, even units to the left and odd units
to the right:

    D 30 28 26 24 22 20 18 16 14 12 10 8 6 4 2 0 32 31 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 D

A dummy cell (D) at each end has its switch tied to vss, top on vss and
sample on vdd, so that M1 is held off and its hold capacitor never reaches
refline. The refline strap still runs through the dummies as a plain wire to
reach the pin at the left edge. Strips of dummy MIM capacitors, with both
plates on vss, run along the top and bottom edges, so that every hold
capacitor has the same neighbours. You find vdd, vss, refline and vcasn on
metal 2 at the left edge, each top pin on metal 1 at the top edge and each
sample pin on metal 1 at the bottom edge.

![Unit array layout](doc/unit_array.png)

The picture is drawn from the GDS by layout/layout_png.py
(`make layout-png`).

The reference mirror (layout/ref_mirror.tcl) is 406.1 x 118.4 um. Its pair
sits at the left in two rows of six single-finger 40/20 devices, each row
ending in a dummy with gate, drain and source on vdd. The stack positions
pair the two sides, mirrored about the centre, so the upper row reads dummy,
MIN1, MOUT1, MOUT2, MIN2, dummy and the lower row dummy, MOUT3, MIN3, MIN4,
MOUT4, dummy, and both sides share one centroid. Well taps run between the
columns, because every point of a 40 um device must lie within 15 um of a
tap. The six 30 x 30 um MIM squares on iref, the kit generator's largest,
sit under the pair, with MCAP drawn as four 20/20 parts under the middle
four. A metal 2 channel runs from the pair to the eight pins on the right
edge, and the low-Vt cascodes (single 40/2 fingers, side by side, each in
its own well tied to its source), the follower, the tail, the sense devices
and the shutdown switches sit along it. The big devices have one or two
fingers because Magic writes each finger as its own instance: with four
fingers a side the extracted mirror held 88 instances and slowed every bench
that holds it (doc/failures.rst).

![Reference mirror layout](doc/ref_mirror.png)

cas_bias (layout/cas_bias.tcl) is 83.8 x 17.35 um. MPMIR sits in the middle
of one row of seventeen 10/4 pfets, with the MPCASN and MPSPLIT copies
alternating outwards. MNREF sits between MNCASP and MNMIR. MCASN stands to
the right of MRCASN as the unit's cascode stands to the right of its memory
device, and every gate runs vertically as in the unit cell and the mirror.
vcasp, vsplit and vcasn leave on the right edge, and the vcasn strap lines up
with the array's when the block sits 5.05 um below the array's origin.

![Cascode bias layout](doc/cas_bias.png)

The steering row (layout/steer_row.tcl) is 672.0 x 18.6 um and sits on the
array's top edge. Its 35 columns of 18.2 x 18.6 um follow the array's order,
a dummy at each end, so each top node leaves the array on metal 1 and joins
the switches of the column above by abutment. A cell holds the four 1/0.5
switches along its bottom, the four 0.42/8 pfets of the slow-fall buffers
standing upright in one well above them, and the short drivers and the NOR3
between. iout, refline, nsplit, dump and vss run as metal 2 straps along the
bottom of the row (y = 3.2 to 6.0 um), and the switched rail vdd_steer with
a second vss strap along the top. The thermometer cells land the split
switch's drain on dump, unit 31 lands its out switch's drain on dump, and the
dummies tie every terminal and their own well to vss. The selects arrive on
metal 1 at the row's top edge, at 1.6 (out), 5.8 (ref) and 10.0 um (split)
into each column, so no select line comes near a hold capacitor. The header
(20/0.5 as four fingers), the en inverter and the 1 pF MIM on vdd_steer
(30 x 16.1 um) sit in a 35 um block beyond the right dummy, which leaves the
left end free for the mirror, the bias and the splitter. The strap ports are
on metal 2 at the left end, vdd and en at the header. Placed on the array
with the array's top edge at the row's y = 0, the pair passes Magic's full
DRC and the kit's KLayout deck, and its extraction joins each of top0 to
top32 into one net with its cascode and its four switches (scratch run, not
part of CI).

![Steering row layout](doc/steer_row.png)

The splitter (layout/splitter.tcl) is 111.7 x 10.5 um. Its eight 1/8 units
stand in one row in the order D MU1 MU5 MU2 MU7 MU8 MU3 MU6 MU4 D, so the
b2 units and the b1 units each share the row's centre and b0 and the
remainder take the two middle places. The dummies have every terminal on
vss. The seven switches and three inverters stand in a row to the right,
vss and vsplit leave on the left edge and the other ports on the right edge,
the side that faces the array.

![Splitter layout](doc/splitter.png)

The core (layout/core.tcl) places the five blocks and draws the straps
between them, with no router. It is 1098.1 x 118.8 um (130,470 um2). The
steering row sits on the array's top edge. The mirror, whose height sets the
core's, sits at the array's left end with its top level with the row's, and
the bias and the splitter stand in the free space above the mirror's right
part. Between them and the array a 20 um channel holds one metal 3 track a
net (bias, vcasp, iref, vss, refline, iout, vdd, nsplit, vcasn, en and the
three bits), and each block pin reaches its track on a metal 2 stub. vdd and
en run under the array on metal 2 and metal 3 to the header and the en
inverter at the row's right end. The row's dump strap and the splitter's
dump join vdd in the channel.

Every digital input is a pin on the core's top edge. The selects are the
row's own metal 1 ends, at 1.6 (out), 5.8 (ref) and 10.0 um (split) into
each column. Each sample line is a metal 1 feed-through at 16.9 um into the
column to the left of its cell, down through the row and the array beside
the hold capacitors (whose plates span 0.6 to 16.4 um of a column, so no
digital line crosses one), and it turns into its cell's sample input on a
short metal 2 jog under the array. b2, b1 and b0 sit one column pitch left of
the array at the select offsets and en at the sample offset, on metal 3.
vdd, vss, iref and iout are metal 3 pins on the bottom edge, at the channel.
Magic writes the abstract, build/layout/laocalidac_core.lef, beside the GDS.

| Core pin | Edge | Layer | x (um, from the array's left edge) |
|---|---|---|---|
| vdd, vss, iref, iout | bottom | metal 3 | -10.0, -15.0, -16.0, -11.4 |
| b2, b1, b0 | top | metal 3 | -16.6, -12.4, -8.2 |
| en | top | metal 3 | -1.3 |
| sel_out*k*, sel_ref*k*, sel_split*k* | top | metal 1 | 18.2 c + 1.6, 5.8 and 10.0, with c the column of cell k |
| sample*k* | top | metal 1 | 18.2 c - 1.3, with c the column of cell k |

![Core layout](doc/laocalidac_core.png)

Every picture is drawn by layout/layout_png.py (`make layout-png`). Every
layout script sources layout/draw.tcl, which holds the shared procedures for
rectangles, wires, contacts, vias, taps, kit devices and pins, and the
column order that the array and the steering row share. The whole-DAC
benches simulate the extracted core, so every run between the blocks is
extracted and spice/laocalidac.spice holds no wire load. Extraction gives
capacitance only, so the straps' resistance is not simulated: about 200 Ohm
of metal 2 along the dump strap and the switched rail each, between the row's
ends.

`make core-caps` (run on 2026-12-25 at commit 3c6f929, whose layout CI
signed off) extracts the core and the blocks in it and prints the
wiring capacitance of the nets between blocks (scripts/net_caps.tcl, every
capacitor on the net, to ground and to its neighbours). The runs between the
blocks came out close to the estimates that they replace:

| Net | Core, extracted (fF) | Blocks alone, extracted (fF) | Runs between blocks (fF) | Estimate replaced (fF) |
|---|---|---|---|---|
| refline | 334.7 | 315.3 (array 129.9, row 146.2, mirror 39.2) | 19.4 | 20 |
| iout | 140.9 | 118.4 (row 111.5, splitter 6.9) | 22.5 | 30 |
| vcasn | 211.7 | 206.8 (array 168.3, bias 38.5) | 4.9 | 20 |
| nsplit | 150.3 | 144.6 (row 127.6, splitter 17.1) | 5.7 | 20 |
| vsplit | 73.4 | 66.9 (bias 42.5, splitter 24.4) | 6.5 | 20 |

Extraction in signoff/unit_array.toml (capacitance only) puts 130 fF on
refline, 162 fF on vcasn and 1.6 fF on each top node inside the array. Two
effects of Magic's extraction make the extracted hold node slightly
different from the drawing. The diffusion that S1 shares with a shorted
dummy is written about 1.7 times (0.67 um2 against 0.40 um2 drawn), so
junction leakage and droop on the extracted cell read high. A lone MIM
capacitor also extracts with about 23 fF of plate-to-plate wiring capacitance
beside the device model, about 4.5% of the hold capacitance.

## Results

Every analog block is extracted from its layout (capacitance only) and
simulated in ngspice. The whole-DAC benches (dac, model and shutdown) hold
the extracted core, with every block and the straps between them, and the
cell benches hold the extracted dm_cell, steer_cell, mirror, bias and
splitter. The Run column names what the bench holds extracted.

Each figure is the worst over the corners and seeds that the row names, from
the clean-clone CI run of 2026-12-25 on the commit that assembled the core
(`bash .ci/run`, which runs `signoff run` on signoff/unit_array.toml,
signoff/ref_mirror.toml, signoff/cas_bias.toml, signoff/splitter.toml,
signoff/steer_row.toml, signoff/laocalidac_core.toml and
signoff/laocalidac.toml). The corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap
low).

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| function_typical: coarse-transition DNL, nominal devices | at most 0.5 LSB | 0.033 LSB | tt | dac, extracted core |
| dnl_coarse: coarse-transition DNL, 2 seeds | at most 0.5 LSB | 0.084 LSB | slow, seed 1 | dac, extracted core |
| dnl_fine: steps from code 0 to 8, 2 seeds | at most 0.5 LSB | 0.091 LSB | slow, seed 2 | dac, extracted core |
| fullscale: code 255 against 31.875 I_REF | within 2% | -0.321% | fast | dac, extracted core |
| startup: code 255 at the first valid moment | within 2% | -0.267% | fast | dac, extracted core |
| settle: code 127 to 128 to 0.5 LSB | at most 250 ns | 65.0 ns | fast | dac, extracted core |
| power: code 255, load included | at most 300 uW | 150 uW analog, 177 uW with the logic | tt | dac, extracted core; the logic's 27.1 uW from the flow bench |
| cal_error: calibrated unit, 20 seeds | within 1% | 0.277% | fast, seed 4 | cell, extracted dm_cell, steer_cell, mirror and bias |
| first_cal: cells 0 and 16 after the earliest reset release, 20 seeds | within 1% | 0.298% | fast, seed 17 | cell, extracted dm_cell, steer_cell, mirror and bias |
| uncal_spread: static M1 copy, sigma of 20 seeds | printed | 3.7% | slow | cell, schematic copy |
| droop: over one 33-phase cycle | at most 0.5% | 0.373% | fast | droop, extracted dm_cell and steer_cell, gmin 1e-15 |
| loop_stability: sampling loop phase margin | at least 45 deg | 81.0 deg | slow | loop, extracted dm_cell, steer_cell, mirror and bias |
| iref_loop_stability: level-shift loop, 0 to 10 pF on iref | at least 45 deg | 64.6 deg | tt | iref_loop, extracted mirror and bias |
| model_agree: model against transistors, 31 coarse transitions | at most 0.1 LSB | 0.033 LSB | slow | model, extracted core beside the model |
| model_inl: all-code INL (stretch) | at most 0.25 LSB | 0.020 LSB | fast | model |
| model_mismatch: worst DNL of 200 draws, 2 seeds (stretch) | at most 0.5 LSB | 0.136 LSB | slow, seed 2 | model |
| model_dnl: all-code DNL, nominal devices | at most 0.5 LSB | 0.006 LSB | tt | model_only |
| model_ripple_128, model_ripple_255: 30.3 kHz line at codes 128 and 255, nominal devices (stretch) | printed | 0.0098 and 0.0009 LSB | fast | model |
| sequencer_bench: failed checks around the model | 0 | 0 | | Verilator |
| sequencer_reset: unknown outputs after reset and in shutdown | 0 | 0 | | Icarus |
| flow_setup: worst setup slack, slow and fast, 5% derate | at least 0 | 13.4 ns | slow Liberty | flow, routed |
| flow_hold: worst hold slack, slow and fast, 5% derate | at least 0 | 0.206 ns | fast Liberty | flow, routed |
| flow_violations: routing violations | 0 | 0 | | flow, routed |
| sampled_noise: sampled noise of a unit, rms (stretch, estimate) | at most 0.14% | 0.175%, missed | slow | noise, extracted dm_cell, mirror and bias |
| dump_off_sampling: dump switch while sampling | at most 1 nA | 0.113 nA | fast | cell, extracted dm_cell, steer_cell, mirror and bias |
| refline_held: refline shift during hold | within 100 mV | -2.1 mV | fast | cell, extracted dm_cell, steer_cell, mirror and bias |
| shutdown_supply: analog supply with en low, I_REF present or absent | at most 0.1 uA | 0.016 uA | tt | shutdown, extracted core |
| shutdown_supply_fast: the same at fast | at most 5 uA | 0.300 uA | fast | shutdown, extracted core |
| shutdown_iout: iout with en low | at most 0.1 uA | 0.99 nA | fast | shutdown, extracted core |
| noiref_supply: supply with en high and no I_REF, less the supply in operation | at most 0 | -8.18 uA | slow | shutdown, extracted core |
| startup_en: code 255 at the first valid moment after the earliest en release | within 2% | -0.232% | fast | shutdown, extracted core |
| reference_running: lowest iref pin after the start-up wait, 20 seeds | at least 0.5 V | 0.676 V | slow, seed 5 | cell, extracted dm_cell, steer_cell, mirror and bias |
| first_cal_en: cells 0 and 16 after the earliest en release, 2 seeds | within 1% | -0.133% | slow, seed 1 | cell_wake, extracted dm_cell, steer_cell, mirror and bias |
| array_cal_error: one cell of the array, nominal devices | within 1% | -0.109% | fast | array, extracted array, schematic mirror and bias |
| array_injection: held cell against the mirror's current | within 0.2% | -0.113% | fast | array, extracted array, schematic mirror and bias |
| mirror_copy: refline current against the current out of iref, 20 seeds | within 0.5% | -0.283% | slow, seed 5 | mirror_copy, extracted mirror |
| bias_headroom: memory device's Vds less its Vdsat | at least 100 mV | 197.7 mV | tt | bias_levels, extracted bias |
| split_weights: worst branch share against 4-2-1-1, 20 seeds | within 2% of a unit | -1.086% | slow | split_weights, extracted splitter |
| steer_out_share: unit 30's current reaching iout | within 0.1% | 0.0076% | fast | steer, extracted row |
| steer_cascode: unit 30's cascode Vds less Vdsat on iout | at least 100 mV | 294.0 mV | slow | steer, extracted row |
| steer_dump_off: current out of dump while unit 30 is on iout | at most 5 nA | 0.90 nA | fast | steer, extracted row |
| steer_rail_step: excursion of vdd_steer at a 30-unit step (stretch) | printed | 338 mV | fast | steer, extracted row |
| core_units: units 30 and 29 calibrated through the drawn core | within 1% | -0.406% | fast | core, extracted core |

The shutdown bench's figures at each corner, nominal devices:

| Corner | Shutdown supply, I_REF present / absent | iout in shutdown | iref pin, lowest in shutdown | Supply, en high and no I_REF | Supply in operation, code 255 | Start-up from en | Time to shutdown current |
|---|---|---|---|---|---|---|---|
| tt | 16.2 / 7.4 nA | 0.25 nA | -0.3 mV | 3.87 uA | 19.53 uA | -0.014% | 3.52 us |
| slow | 12.1 / 5.3 nA | 0.10 nA | -0.3 mV | 11.33 uA | 19.52 uA | 0.031% | 3.45 us |
| fast | 300 / 287 nA | 0.99 nA | -0.4 mV | 12.22 uA | 28.95 uA | -0.232% | 3.96 us |

With en high and no I_REF, the supply is read 8 to 10 us after en, while
the pin is still rising and the tail still carries part of its current. The
reading falls below the supply in operation at every corner and at every
crossing. The cell_wake bench's ideal sink holds the clamped pin at -52 to
-72 mV in shutdown.

DRC of dm_cell, unit_array, ref_mirror, cas_bias, splitter, steer_cell,
steer_row and laocalidac_core is clean in the kit's KLayout deck and in
Magic's full rules, and LVS matches (1466 devices in the core, matched
uniquely). The core's LEF passes sign-off's check against the layout.
Antenna and density rules are not run. Every configuration ends SIGNOFF
PASS, and the lock check passes. Every planted fault is caught: wide_s1 by
droop (1.20%), split_b0_wide by model_dnl (1.22 LSB) and by split_weights
(+10.1 to +14.0%), spare_late by sequencer_bench (3676 failed checks),
hold_cap_open by LVS, mirror_short_stack by mirror_copy (+33.92 to +34.72%)
and steer_out_on_refline by steer_out_share (-100%). The stretch row
sampled_noise is missed and gates nothing. The datasheet
(doc/datasheet.rst) gives the transfer, the error budget and the model's
comparison with seeded runs.

The mirror's copy sigma over the 20 seeds of the cal_error row is 0.094% at
tt, 0.107% at slow and 0.084% at fast (mirror_error_pct of the same run,
extracted mirror).
The droop figure on the extracted cell reads high, because Magic writes the
hold diffusion that S1 shares with its dummy about 1.7 times.

The whole-DAC figures of the same run, nominal and with each seed:

| Corner | Devices | Coarse DNL | Fine DNL | Full scale | Start-up | Settle |
|---|---|---|---|---|---|---|
| tt | nominal | 0.033 LSB | 0.002 LSB | -0.129% | -0.010% | 41.1 ns |
| tt | seed 1 / 2 | 0.081 / 0.053 LSB | 0.034 / 0.079 LSB | -0.159% / -0.081% | -0.040% / 0.031% | 41.6 / 45.8 ns |
| slow | nominal | 0.032 LSB | 0.003 LSB | -0.068% | 0.036% | 35.1 ns |
| slow | seed 1 / 2 | 0.084 / 0.053 LSB | 0.042 / 0.091 LSB | -0.109% / -0.024% | -0.019% / 0.068% | 30.2 / 33.7 ns |
| fast | nominal | 0.032 LSB | 0.003 LSB | -0.321% | -0.267% | 65.0 ns |
| fast | seed 1 / 2 | 0.056 / 0.061 LSB | 0.027 / 0.071 LSB | -0.347% / -0.274% | -0.297% / -0.235% | 63.7 / 63.8 ns |

With nominal devices the coarse DNL is 0.032 to 0.033 LSB, against 0.029 to
0.037 LSB on the blocks extracted apart in the previous CI run. The full-scale
and start-up errors read about 0.1% lower at every corner, because each
sample feed-through of the core couples to refline (doc/failures.rst). The
seeded figures differ more, because the netlist changed and a seed then
draws other mismatches. Four of the dac bench's coarse transitions (39 to
40, 55 to 56, 71 to 72 and 87 to 88), where the spare leaves iout while a
unit fresh from its calibration joins it, read about -0.04 LSB, and a run at
reltol 1e-5 shows that most of that is solver error (Run time and records).
The fullscale and startup rows are judged on the nominal runs; the seeded
figures above are printed by the same runs and judged by no row.

![Step DNL at the typical corner](doc/dnl_tt.png)

![Output current at the 127 to 128 step](doc/settle_tt.png)

Both plots are drawn by scripts/plots.tcl from the typical dac run of the CI
run above (`make plots` draws them from the last `make dac`).

### Corner crossings

The benches were run once, outside CI, at the eight crossings of ss and ff,
1.62 and 1.98 V, and -40 and 105 C, with `make crossings` (scripts/crossings.tcl,
which writes build/crossings/crossings.md) on 2026-12-25 at commit 3c6f929, in
65.0 minutes wall on three cores beside other runs. Every case takes res and cap low, because a smaller hold capacitor turns
the same switch charge into a larger step on the hold node. The cell bench ran
with the 20 seeds of the cal_error row, and the droop, loop, iref_loop, dac and
shutdown benches with nominal devices. The dac and shutdown benches hold the
extracted core, and the cell, droop and loop benches the extracted dm_cell,
steer_cell, mirror, bias and splitter. At every crossing
the mean hold error of the 20 seeds must stay within 0.2%, the common offset
that the error budget holds for charge injection and droop, the calibrated
error within 0.5% on every seed, and the iref pin at or above 0.5 V on every
seed from the end of the start-up wait on (a stopped reference would let the
sink pull it to its floor).

| Case | Hold error, mean of 20 seeds | Hold error, worst seed | Cal error, worst seed | First cal, worst seed | Mirror sigma | iref pin | iref pin, lowest seed | Droop | Sampling loop margin | iref loop margin |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap low | -0.042% | -0.126% (seed 3) | -0.295% (seed 3) | -0.301% (seed 3) | 0.110% | 0.681 V | 0.676 V | 0.002% | 80.0 deg | 60.7 deg |
| ss, 1.62 V, 105 C, res and cap low | +0.041% | +0.250% (seed 8) | +0.247% (seed 4) | +0.273% (seed 17) | 0.086% | 0.729 V | 0.724 V | 0.358% | 86.5 deg | 65.5 deg |
| ss, 1.98 V, -40 C, res and cap low | -0.003% | -0.087% (seed 3) | +0.254% (seed 4) | -0.253% (seed 3) | 0.110% | 1.098 V | 1.093 V | 0.003% | 87.9 deg | 58.8 deg |
| ss, 1.98 V, 105 C, res and cap low | -0.003% | -0.111% (seed 3) | -0.241% (seed 3) | -0.247% (seed 3) | 0.086% | 1.145 V | 1.140 V | 0.353% | 87.9 deg | 64.1 deg |
| ff, 1.62 V, -40 C, res and cap low | -0.017% | -0.203% (seed 3) | -0.372% (seed 3) | -0.379% (seed 3) | 0.110% | 0.654 V | 0.649 V | 0.003% | 87.1 deg | 61.3 deg |
| ff, 1.62 V, 105 C, res and cap low | +0.008% | +0.142% (seed 12) | -0.268% (seed 3) | -0.276% (seed 3) | 0.086% | 0.702 V | 0.697 V | 0.373% | 87.7 deg | 65.9 deg |
| ff, 1.98 V, -40 C, res and cap low | +0.057% | +0.216% (seed 12) | +0.362% (seed 4) | +0.367% (seed 17) | 0.110% | 1.070 V | 1.065 V | 0.004% | 88.1 deg | 59.2 deg |
| ff, 1.98 V, 105 C, res and cap low | +0.043% | +0.173% (seed 12) | +0.278% (seed 4) | +0.300% (seed 17) | 0.086% | 1.117 V | 1.112 V | 0.373% | 88.2 deg | 64.6 deg |

The whole DAC at ff, 1.62 V and 105 C (res and cap low, nominal devices)
gave a coarse DNL of 0.032 LSB, a full-scale error of -0.32%, a start-up
error of -0.22% and settling in 30.5 ns (extracted core). The full-scale and
start-up errors read about 0.1% lower than on the blocks alone (0.015 LSB,
-0.23%, -0.11% and 41.5 ns in the previous run), because each sample
feed-through couples to refline (doc/failures.rst).

The shutdown bench at every crossing, nominal devices. The time to shutdown
current runs from the fall of en, one period after the valid moment, until
the analog supply is within 0.1 uA of its level in shutdown.

| Case | Supply, en high without I_REF | Supply in operation | Excess | Supply in shutdown | Time to shutdown current | Code 255 after en |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap low | 7.53 uA | 19.52 uA | -11.99 uA | 0.012 uA | 3.33 us | -0.068% |
| ss, 1.62 V, 105 C, res and cap low | 7.34 uA | 19.03 uA | -11.69 uA | 0.028 uA | 4.18 us | +0.003% |
| ss, 1.98 V, -40 C, res and cap low | 1.67 uA | 21.12 uA | -19.45 uA | 0.014 uA | 2.99 us | -0.183% |
| ss, 1.98 V, 105 C, res and cap low | 3.96 uA | 20.46 uA | -16.51 uA | 0.033 uA | 4.29 us | -0.154% |
| ff, 1.62 V, -40 C, res and cap low | 4.81 uA | 19.03 uA | -14.22 uA | 0.010 uA | 3.02 us | -0.181% |
| ff, 1.62 V, 105 C, res and cap low | 10.55 uA | 24.04 uA | -13.48 uA | 0.227 uA | 3.87 us | -0.226% |
| ff, 1.98 V, -40 C, res and cap low | 1.61 uA | 20.49 uA | -18.88 uA | 0.012 uA | 2.75 us | -0.195% |
| ff, 1.98 V, 105 C, res and cap low | 12.22 uA | 28.95 uA | -16.73 uA | 0.300 uA | 3.95 us | -0.230% |

The supply with en high and no I_REF is below the supply in operation at
every crossing, at ss, 1.62 V and 105 C too (7.34 against 19.03 uA).
`tclsh scripts/crossings.tcl reduce` writes the tables again from the last
run's logs without simulating.

With the first cascode (1/0.5) the hold error at ff, 1.98 V and -40 C was
+0.267% with nominal devices, and the seeded calibrated error reached 0.669%.
The memory device had only 0.167 V of Vds there, so the step of the top node
from its calibration level to its read level moved the held current. The
cascode is now 4/1 (doc/failures.rst gives the split of that offset).

### All-code ramp

The whole DAC was ramped through every code on transistors, once, outside
CI, with `make ramp` (benches/ramp.spice, 2026-12-25, nominal devices,
extracted core, commit 3c6f929). With slew 1 and code 255 from
power-up, the output code is held at 0 until the valid moment at 59 us and
then steps once a clock period, and each code is read 0.7 to 0.95 us after
its edge. The deck reads back the splitter bits of every code and stops on a
step out of place. benches/linearity.tcl gives the endpoint INL and DNL.

| Corner | DNL, worst step | INL |
|---|---|---|
| tt | 0.032 LSB (16 to 17) | 0.030 LSB (code 16) |
| slow | 0.040 LSB (16 to 17) | 0.041 LSB (code 16) |
| fast | 0.027 LSB (135 to 136) | 0.027 LSB (code 136) |

Every step is within 0.5 LSB of one LSB at every corner (row ramp_dnl of
benches/ramp.toml, a configuration that CI does not run). The three runs
took about 35 minutes wall on three cores, beside other runs that held the
machine's eight cores busy. In the previous ramp (2026-12-24, extracted array,
other blocks schematic, calibration in turn) the fast corner's INL reached
0.091 LSB at code 112, following the 33-code triangle that droop gave the
model, and the worst steps were 0.016 to 0.022 LSB. With the bit-reversed
order the triangle is gone. The largest step error is now the step from 16 to
17 at tt and slow, 16 us after the valid moment.

![All-code ramp on transistors](doc/ramp_dnl.png)

The cell_wake bench was run once at ss, 1.98 V, -40 C and at ff, 1.62 V,
105 C with the earlier tail detector (first_cal_en 0.104% and 0.057%), and was
not run at the crossings again after the tail changed.

### Output ripple

The output's ripple at a constant code was measured once, outside CI, with
`make ripple` (benches/ripple.spice, 2026-12-25, every block extracted on its own, before the core was
assembled; not run again on the core).
Codes 128 and 255 are each held for a full calibration cycle and then two
more, over which the current into the specified load is read: the peak to
peak of the level read 0.70 to 0.95 us after each edge, the peak to peak of
the 66 clock averages, the peak amplitude of the lines at 30.3 kHz (the
cycle), 60.6 kHz and 1 MHz, and the glitch area of an edge, the current less
the clock's late level integrated over 100 ns. The run was made with the
cells calibrated in turn (0, 1, 2 ...), nominal devices, and again with the
bit-reversed order, nominal and with two fixed seeds.

Code 128, nominal devices, in turn and bit-reversed:

| Corner | Late read p-p | Clock averages p-p | 30.3 kHz | 60.6 kHz | 1 MHz | Glitch area, mean |
|---|---|---|---|---|---|---|
| tt | 0.038 / 0.010 LSB | 0.192 / 0.311 LSB | 0.105 / 0.013 LSB | 0.001 / 0.012 LSB | 0.162 / 0.177 LSB | +82 / +90 LSB ns |
| slow | 0.004 / 0.003 LSB | 0.012 / 0.153 LSB | 0.005 / 0.008 LSB | 0.000 / 0.008 LSB | 0.006 / 0.018 LSB | +3 / +9 LSB ns |
| fast | 0.177 / 0.016 LSB | 0.555 / 0.468 LSB | 0.249 / 0.014 LSB | 0.001 / 0.012 LSB | 0.383 / 0.408 LSB | +193 / +207 LSB ns |

Code 255, nominal devices, the same in both orders to the digits shown,
because every unit is on and each swap moves an on-unit:

| Corner | Late read p-p | Clock averages p-p | 30.3 kHz | 60.6 kHz | 1 MHz | Glitch area, mean |
|---|---|---|---|---|---|---|
| tt | 0.009 LSB | 0.380 LSB | 0.031 LSB | 0.031 LSB | 0.289 LSB | +144 LSB ns |
| slow | 0.002 LSB | 0.264 LSB | 0.023 LSB | 0.023 LSB | 0.016 LSB | -7 LSB ns |
| fast | 0.009 LSB | 0.478 LSB | 0.037 LSB | 0.037 LSB | 0.717 LSB | +357 LSB ns |

With two fixed seeds at each corner (bit-reversed order), the late read
rises to at most 0.041 LSB peak to peak at code 128 and 0.057 LSB at code
255, because each unit then carries its own hold error. The lines stay at
most 0.015 LSB (code 128) and 0.040 LSB (code 255) at 30.3 kHz, and 0.41 and
0.73 LSB at 1 MHz, at fast. The table of every run is written to
build/ripple/table.md. The nine bit-reversed runs took 191 CPU minutes (50
minutes wall on five cores beside other runs), and the three runs in turn 62
CPU minutes.

In turn, the sixteen on-units of code 128 are refreshed in phases 0 to 15
and age together for the rest of the cycle, and the spare's swap moves an
on-unit at every edge of the first half only, so the late level and the
clock averages follow the cycle and its line reaches 0.25 LSB at fast. In the
bit-reversed order the on-units are refreshed every other phase, the late
read stays within 0.016 LSB and the 30.3 kHz line falls to 0.013 LSB or less
at every corner. The glitches of the swap then come every other clock, which
widens the clock averages' peak to peak at tt and slow. What is left at
30.3 kHz and 60.6 kHz, in equal parts, is the break in that pattern once a
cycle: in phase 32 the spare calibrates and no on-unit is swapped. The edge
glitch itself, where the swap moves an on-unit, sets the 1 MHz line and
nearly vanishes at slow.

## Use

You need the tools of this machine kind on PATH: ngspice 45 with its Icarus
bridge, xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator 5, Yosys,
OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, tclsh with tcllib,
python3, GNU time, gnuplot (for `make plots` only) and the `signoff` sign-off
command, with the SKY130 PDK in $PDK_ROOT. `.ci/run` installs make, Tcl,
tcllib, python3 and GNU time from apt where they are missing, and stops on
any other missing tool. `signoff` is the
project's sign-off tool. It draws nothing and runs no flow of its own: it
runs the project's benches at every corner, checks the drawn array with the
kit's DRC decks and LVS, and judges each figure against the limits in
signoff/laocalidac.limits.toml and the rows of the other configurations. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending.

Run the whole DAC at the typical corner and print its figures:

    make dac

Run every test, then sign-off of every configuration over all corners (this
is what CI runs):

    make test

`make test` builds the netlists and the layouts and runs the script tests
side by side, each with its log in build/tests, then prints every log:
the dac bench's measurement (tests/test_dac_post.tcl), INL and DNL and the
model bench's parameter derivation (tests/test_linearity.tcl), the sequencer
(tests/test_seq.tcl: the RTL and its synthesised netlist in Icarus, and the
d_cosim subcircuit in ngspice), the start-up wait of the cell_wake and
shutdown benches against the RTL (tests/test_bench_wait.tcl), the model on
known answers
(tests/test_model.tcl), the flow's report reading (tests/test_flow.tcl) and
the sequencer testbench against known bad sequencers
(tests/test_sequencer.tcl), the reduction of the corner crossings
(tests/test_crossings.tcl) and the ripple measurement (tests/test_ripple.tcl).
Then it runs `signoff run` on signoff/unit_array.toml,
signoff/ref_mirror.toml, signoff/cas_bias.toml, signoff/splitter.toml,
signoff/steer_row.toml, signoff/laocalidac_core.toml and
signoff/laocalidac.toml. Sign-off runs at most two
simulations at once unless you set JOBS (`make test JOBS=4`), because
whole-DAC runs side by side slow each other through memory: one takes 6.9
CPU minutes with two at once, 7.9 with four and 8.5 with eight (dac bench at
tt, extracted array, mirror and bias), and CI's budget counts CPU minutes.
A clean-clone CI run on two cores took 142.7 CPU minutes and 72.9 minutes
wall (2026-12-25).

Run the stock flow on the sequencer alone with `make flow`, and set the
model's mismatch draws beside seeded whole-DAC runs with `make model-compare`
(outside CI, about an hour on two cores).

Three longer runs are make targets outside CI. `make ramp` ramps the whole DAC
through every code at tt, slow and fast (about 20 minutes on three cores) and
redraws doc/ramp_dnl.png, which needs gnuplot. `make ripple` holds codes 128
and 255 for two calibration cycles each at tt, slow and fast, nominal and with
two fixed seeds, and writes the table of build/ripple/table.md (about 14 CPU
minutes a run, nine runs). `make crossings` runs the cell,
droop, loop, iref_loop, dac and shutdown benches at the eight corner crossings
(about 25 minutes on seven cores with CROSSINGS_CORES=7, and more than twice
that on the default three) and exits non-zero on any case that misses its target.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/unit_array.toml | analog | DRC in the kit's KLayout deck and Magic's full rules, LVS of dm_cell and unit_array, the array bench on the extracted array at tt, slow and fast, and the fault hold_cap_open |
| signoff/ref_mirror.toml | analog | DRC and LVS of ref_mirror, the mirror_copy bench on the extracted mirror (20 seeds at tt, slow and fast), and the fault mirror_short_stack |
| signoff/cas_bias.toml | analog | DRC and LVS of cas_bias, and the bias_levels bench on the extracted bias at tt, slow and fast |
| signoff/splitter.toml | analog | DRC and LVS of the splitter, the split_weights bench on the extracted splitter (20 seeds at tt, slow and fast), and the fault split_b0_wide |
| signoff/steer_row.toml | analog | DRC and LVS of steer_cell and steer_row, the steer bench on the extracted row at tt, slow and fast, and the fault steer_out_on_refline |
| signoff/laocalidac_core.toml | analog | DRC and LVS of the core and of the blocks in it, the LEF check of the core's abstract against its layout, and the core bench on the extracted core at tt, slow and fast |
| signoff/laocalidac.toml | models | every row of the specification and the project's own rows, the whole-DAC benches on the extracted core and the cell benches on the extracted dm_cell, steer_cell, mirror, bias and splitter, the model, the sequencer's benches and the flow, and the faults wide_s1, split_b0_wide and spare_late |

## Benches

| Bench | Configuration | Deck | What it does |
|---|---|---|---|
| cell | laocalidac | benches/cell.spice | ref_mirror, cas_bias, a test cell and a second cell holding refline, with the sequencer's start-up timing and rst_n released right after the first clock edge. The test cell plays cell 0, which samples from reset through the wait and phase 0, and a third cell plays cell 16, which first samples from an empty hold capacitor in phase 1; the worse of the two is first_cal_error_pct. The test cell then calibrates again from its held level and is read on a 1.2 V load. Prints the calibrated error, the mirror copy error and the hold error apart, the dump switch current while sampling, refline during hold, the iref pin's level and its lowest value from the end of the wait on (iref_pin_min_v), the reference's start-up time, and a static M1 copy for the uncalibrated spread |
| droop | laocalidac | benches/droop.spice | The same fixture, the test cell held on the output for 33 us while the second cell samples every phase. Prints the largest absolute change of the unit current (droop_pct) with its sign, at gmin 1e-15, and the same at gmin 1e-12 |
| loop | laocalidac | benches/loop.spice | .ac of the sampling loop by voltage and current injection at the test cell's ref switch (Middlebrook's combination of the two), every element in place |
| iref_loop | laocalidac | benches/iref_loop.spice | .ac of the mirror's level-shift loop, broken between the iref pin and the follower's gate, with 0, 2 and 10 pF of source capacitance; prints each margin and the worst |
| cell_wake | laocalidac | benches/cell_wake.spice | The cell fixture with a steady supply and I_REF, en low from the start and every hold capacitor empty, and en released 0.2 us after the clock edge at 3 us. Cells 0 and 16 are read after their first calibrations exactly as in the cell bench, relative to the wait; the worse of the two is first_cal_en_error_pct. Prints the iref pin's level in shutdown with the fixture's ideal 2 uA source |
| shutdown | laocalidac | benches/shutdown.spice | The whole DAC as in the dac bench, with I_REF drawn by a kit nfet_01v8 mirror fed 2 uA, which can't pull the pin below vss, and the clock running throughout. A 2 us supply ramp with en low, then the analog supply and iout in shutdown with I_REF present and absent, 10 us with en high and I_REF absent, en low again with the sink on, and the earliest en release at 23.2 us with code 255. Reads iout at the first valid moment against 31.875 x the current out of iref, and the analog supply in the same period. en falls again one period later, and stop_time_us is the time until the analog supply is within 0.1 uA of its level in shutdown. The analog supply is the current from vdd into the DAC, dump included and load excluded |
| dac | laocalidac | benches/dac.spice | The whole DAC with the extracted core and the sequencer in d_cosim. The supply ramps over 2 us with I_REF from time 0 and every hold capacitor empty, and rst_n is released at 2.2 us, right after the first rising clk edge. Code 255 is read at the first valid moment, (35 + WAIT_CLOCKS) us, which benches/dac_stimulus.tcl takes from the RTL. Codes 0 to 8, both sides of every coarse step and 255 follow, one clock period each. benches/dac_post.tcl computes the figures and prints each coarse transition with its phases and swapped units |
| model | laocalidac | benches/model.tcl | Command bench. Block runs at the run's corner give the model's parameters: 16 cells calibrated in turn from the reference mirror, held, and read right after calibration, at three output levels and again 1.6 to 16.6 us later (hold error, droop rate and output slope of each cell, the mirror's copy error, the load's resistance), 4 cells calibrated in turn from hold capacitors at 0 V and read right after (the first-calibration error), and DC sets of mirror, cell and splitter (the splitter's weights and slope, and in seeded runs the spread of the mirror and the branches). With nominal devices it also runs the whole DAC on transistors (the dac bench's deck) and prints the largest difference of the 31 coarse-transition DNLs between model and transistors, the model's all-code INL and DNL, and the model's ripple at codes 128 and 255 (each held two calibration cycles from the start of a cycle and read late in every period: the peak to peak and the lines at 30.3 and 60.6 kHz). With a seed it draws 200 sets of cell and splitter errors from the run's own spreads and prints the worst all-code DNL. benches/linearity.tcl computes INL and DNL |
| noise | laocalidac | benches/noise.spice | .noise of the closed sampling loop. The noise on the hold node, integrated from 30.3 kHz to 10 GHz and taken through M1's gm, gives an estimate of the sampled noise of a unit |
| sequencer | laocalidac | benches/sequencer.tcl | Self-checking testbench (benches/sequencer_tb.sv) of the sequencer driving the model, in Verilator: one role per cell, sample only on refline and clear of role changes, the spare substitution, the start-up wait read from the RTL, the thermometer decode and splitter bits of the output code, after reset, after a second reset in mid-cycle and after every wake-up, and 612 codes of the model's output against code x LSB within the INL of its parameters. en falls in both halves of the clock: every output and the model's current must be zero at once and throughout, and the gated clock and every flip-flop but the synchroniser must hold still. Each slewed mode runs after reset and after wake-up, with soft start (no unit on iout, bits 0 and no current before the valid moment), steps of exactly one LSB toward code on the divider's edges, reversals and extensions mid-ramp, both ends of the range and all twelve changes between the four modes, with the model read against the output code after each valid moment. Then the reset test in Icarus, with en low from time 0 and falling mid-cycle. Prints failures and reset_unknowns |
| flow | laocalidac | benches/flow.tcl | The kit's stock OpenROAD flow (ORFS, sky130hd, flow/config.mk and flow/constraint.sdc) on laocalidac_seq, lpflow cells excluded, then OpenSTA on the routed design at the slow and at the fast Liberty with a 5% derate. Prints the worst setup and hold slack, the routing violations, the cell area and the power |
| ramp | benches/ramp.toml, outside CI | benches/ramp.spice | The whole DAC as in the dac bench, with en high, slew 1 and code 255 from power-up. The output code is held at 0 until the valid moment, then steps once a clock period, and each of the 256 codes is read 0.7 to 0.95 us after its edge, with its splitter bits read back. benches/linearity.tcl prints dnl_lsb and inl_lsb |
| mirror_copy | ref_mirror | benches/mirror_copy.spice | The reference mirror alone, with a 2 us supply ramp, en high, 2 uA drawn out of iref by a kit nfet mirror, refline held at 0.8 V and vcasp from a copy of cas_bias's vcasp branch in the deck. Prints copy_error_pct, the refline current against the current out of iref, averaged over the last 4 us of 40 us |
| bias_levels | cas_bias | benches/bias_levels.spice | cas_bias alone, fed 0.25 uA into bias, with vcasn loaded by 0.8 pF, and a replica of one unit (memory device 1/2 at 2 uA under a 4/1 cascode on vcasn). Prints headroom_mv, the memory device's Vds less its Vdsat |
| split_weights | splitter | benches/split_weights.spice | The splitter alone, 2 uA drawn from nsplit, vsplit at cas_bias's level at each corner, iout at the bottom of its swing (vdd less 31.875 x 2 uA into 10 kOhm) and dump at vdd. Four operating points, one with each bit alone on and one with every bit on, give each branch's share of the unit. Prints weight_error_pct, the largest error of the four against 4/8, 2/8, 1/8 and 1/8 in % of a unit, with its sign |
| steer | steer_row | benches/steer_row.spice | The steering row with cas_bias for vcasn, refline at the held gate level and iout at the bottom of its swing. A replica unit (memory 1/2 under a 4/1 cascode, its gate from a diode twin at 2 uA) hangs on unit 30, at the row's end far from the header, and goes from refline to iout to dump. Prints out_share_pct (the current reaching iout against the unit's), out_dump_na (the current out of dump meanwhile), cascode_out_mv (the cascode's Vds less Vdsat on iout), top_margin_mv and out_drop_mv, and rail_step_mv, the largest excursion of vdd_steer when the other 30 units step from dump to iout together and back |
| ripple | benches/ripple.toml, outside CI | benches/ripple.spice | The whole DAC as in the dac bench at slew 0, code 128 from power-up and 255 after it. Each code is held for a full cycle and then two more, which are written at a 2 ns step. benches/ripple.tcl prints, in LSB, the peak to peak of the level read 0.70 to 0.95 us after each edge, the peak to peak of the 66 clock averages, the lines at 30.3 kHz, 60.6 kHz and 1 MHz from a Fourier sum over the window, and the glitch area of an edge (the current less the clock's late level over 100 ns after the edge, mean and worst, in LSB ns) |
| core | laocalidac_core | benches/core.spice | The extracted core alone, every digital input driven by an ideal source, 2 uA drawn out of iref and iout held at 0.92 V, with the sequencer's start-up timing. Unit 30, in the column next to the mirror, samples from the reset release through the wait as the cell of phase 0 does, and unit 29, at the array's far end, calibrates in phase 1 from an empty hold capacitor. The two then take turns, one calibrating from its held level while the other sinks from iout alone. Prints unit_error_pct, the worse of the two units after their second calibration against the current out of iref, and the errors after the first |
| array | unit_array | benches/array.spice | The extracted unit_array with the reference mirror, bias and two steering cells. Cell 29, at the end far from the pins, is calibrated from an empty hold capacitor and then again from its held level, held, and read on a 1.2 V load, while the spare holds refline. Prints cal_error_pct and hold_error_pct |

The array bench also reads the S1 dummies. Removing cell 29's NMOS dummy from the extracted netlist moved
hold_error_pct by 0.6 to 1.1% and its PMOS dummy by 0.14 to 0.73% over the
three corners, so the row array_injection (within 0.2%, the common-offset
budget of charge injection and droop) fails on a missing NMOS dummy at every
corner and on a missing PMOS dummy at tt and fast.

The core bench keeps a cell on refline in every phase, as the sequencer
does. In a first version of the bench, with no cell calibrating while both
units sank from iout, the pair read 34 nA (1.7% of a unit) above the sum of
the two read alone (tt, nominal devices, extracted core).

The dac bench saves only the vectors that its measures read, and sets
`xtrtol=7`, because ngspice lowers trtol from 7 to 1 in any deck with XSPICE
devices, which nearly doubles the time points. Every bench feeds its signals
through a source resistance with 1 ns edges and runs with reltol 1e-4 and
Gear integration, with two exceptions that save time points. The dac and
shutdown benches drive clk, which only the sequencer's input bridge reads,
with one repeating PWL that crosses vdd/2 at each edge and has its other
corners 2.1 ns later, where the sequencer's output ramps end. The cell,
cell_wake and droop benches cap the step at 5 ns, because without a maximum
step ngspice holds every step to the 1 ns print step. Both moved no figure
by more than 0.01 LSB, 0.02% or 1 ns at tt, slow and fast. The code stimulus of the dac bench is typed out by
benches/dac_stimulus.tcl.

### Planted faults

Each fault is a deliberate test bug applied by sign-off to a copy of the
project, and must fail the item that it names.

| Fault | Configuration | Patch | Must fail |
|---|---|---|---|
| wide_s1 | laocalidac | tests/faults/wide_s1.patch widens the NMOS half of S1 to 4 um in the schematic and in the layout, where it moves under the hold capacitor | row droop (1.14% at fast in the CI run, extracted cell) |
| split_b0_wide | laocalidac, splitter | tests/faults/split_b0_wide.patch makes the splitter's b0 unit 2 um wide instead of 1 um in the schematic and the layout, so LVS still matches | row model_dnl, on the model's all-code DNL with the splitter's measured weights, and row split_weights |
| steer_out_on_refline | steer_row | tests/faults/steer_out_on_refline.patch lands the out switch's drain of every thermometer cell on the refline strap, next to iout | row steer_out_share; LVS fails as well |
| spare_late | laocalidac | tests/faults/spare_late.patch makes the spare copy the role of the cell of the present phase instead of the coming one | row sequencer_bench |
| hold_cap_open | unit_array | tests/faults/hold_cap_open.patch leaves out the via from the hold node to the hold capacitor's top plate | LVS of dm_cell |
| mirror_short_stack | ref_mirror | tests/faults/mirror_short_stack.patch adds a via that shorts drain to source of MOUT2, so the output stack has three devices against four | row mirror_copy (+33.9 to +34.7% over the 60 runs); LVS fails as well |

## Run time and records

These were run once on this machine (8 cores) and are not repeated by CI:

| What | Result |
|---|---|
| One whole-DAC run at typical, nominal devices (`signoff sim signoff/laocalidac.toml dac --corner tt --samples 0`) | 6.9 CPU minutes for the whole command with the first drawing of the mirror and bias extracted, 6.5 with them as schematics, two such commands side by side; 8 runs side by side took 8.5 CPU minutes each and 4 took 7.9 (2026-12-25). Earlier: 6.8 on the schematic mirror, 8.3 before the steering rail's decoupling capacitor |
| One cell-bench run at typical (`signoff sim signoff/laocalidac.toml cell --corner tt --samples 0`) | 21.8 CPU seconds for the command with the single-finger mirror, 31.4 with the four-finger mirror and 20.6 with the schematic mirror; ngspice alone took 24.5 s on the four-finger netlist and 18.7 s with its fingers merged by hand |
| The shutdown bench at one corner (`signoff sim signoff/laocalidac.toml shutdown --corner tt --samples 0`) | 4.0 CPU minutes with the first drawing of the mirror and bias extracted, 3.7 with them as schematics, before the bench's end moved from 12 us to 7 us after the stop |
| The cell_wake bench (`signoff sim signoff/laocalidac.toml cell_wake -j 3`, 2 seeds at tt, slow and fast) | 2.4 CPU minutes for the six runs, 0.4 a run; 20 seeds would take about 24 |
| The same deck before the save list and trtol 7, run alone with `/usr/bin/time -v ngspice -b run.sp` | 6.8 CPU minutes for ngspice alone, and 3.8 after, on the schematic array |
| The dac bench at tt with the drawn steering row and splitter, three runs side by side beside three ripple runs (2026-12-25) | 6.8 CPU minutes for ngspice alone on the extracted row, 7.2 for the command on the schematic row, and 7.1 on the schematic row with 10 pF in place of its 1 pF decoupling MIM, so neither the extracted row nor a larger capacitor changes the run time |
| signoff/steer_row.toml and signoff/splitter.toml, each alone on two cores | 3.6 CPU minutes (2.2 minutes wall) and 0.4 CPU minutes (15 s), planted faults included |
| The ripple target (`make ripple`), nine runs | 191 CPU minutes, 50 minutes wall on five cores beside other runs; about 14 to 21 CPU minutes a run, 257 us of whole-DAC transient |
| The whole CI run (`/usr/bin/time -v bash .ci/run`) on a clean clone at /work/ci_clone with an empty HOME, seven configurations and all seven planted faults, sign-off on two cores | 142.7 CPU minutes (8459 s user, 105 s system) and 72.9 minutes wall on the commit that assembled the core and cut the runs' time points, alone on the machine; sign-off of laocalidac.toml took 66 minutes wall for its rows and about 1 for its faults. Before: 202.9 CPU minutes and 57.6 minutes wall on four cores with the blocks extracted apart, 206.9 and 109.1 on two cores beside other runs, and 153 to 176 in earlier runs |
| One whole-DAC run on the extracted core (`signoff sim signoff/laocalidac.toml dac --corner tt --samples 0`) | 7.0 CPU minutes with the PWL clock beside two other runs, and 9.6 with the pulse clock beside six (2026-12-25); the shutdown bench at tt 3.4 CPU minutes, against 5.0 |
| The core bench (`signoff sim signoff/laocalidac_core.toml core --corner tt`) | 37 CPU seconds; signoff/laocalidac_core.toml took about 4 minutes wall in CI |
| The sequencer's Verilator builds | tests/test_sequencer.tcl 258 CPU seconds against 687 before loop unrolling was turned off and the C++ went to one translation unit at -Og; the sequencer bench 28 against 78 |
| A cell-bench run with the step capped at 5 ns | 8.4 CPU seconds for the command against 26.3, ngspice alone 5.7 against 21.5; the droop bench 19.6 against 59.4 |
| One nominal model run in CI (block runs, the whole DAC and the model) | 6.3 to 6.8 CPU minutes, of which the whole-DAC run takes 5.7 to 6.3; a seeded run takes 0.7 to 0.9 |
| The flow bench in CI | about 3.6 CPU minutes, of which ORFS takes about 3.3 |
| The model's draws beside seeded whole-DAC runs (`make model-compare`) at three corners, two seeds each | about 78 minutes wall on two cores beside other runs that held the eight cores busy, on the extracted core (2026-12-25); 55 minutes before, on the blocks alone; the summary is in the datasheet |
| The dac bench at reltol 1e-5 and trtol 1 against the bench's 1e-4 and trtol 7, typical corner, schematic array | dnl_coarse_lsb 0.01283 against 0.01323 LSB, dnl_fine_lsb 0.01199 against 0.01271 LSB, settle_ns 49.99 against 48.96 |
| The dac bench at reltol 1e-5 against 1e-4, both at trtol 7, typical corner, the blocks extracted apart (commit b3d2764, before the core) | dnl_coarse_lsb 0.0131 against 0.0366, fullscale_error_pct -0.0086 against -0.0158, startup_error_pct 0.0387 against 0.1076. The four transitions where the spare leaves iout as a fresh unit joins it, -0.04 LSB at 1e-4, are mostly solver error, and the check that 1e-5 moves the coarse DNL by less than 0.02 LSB no longer holds (0.024 LSB). 1e-5 would cost more CPU time than CI has, so the benches stay at 1e-4 |
| The droop bench at gmin 1e-15 and 1e-12, fast corner, extracted dm_cell | droop_pct 0.370% and 0.269% in the CI run; they differ by more than 0.05%, so the row is taken at gmin 1e-15, where the kit's junction leakage dominates |
| All-code ramp (`make ramp`, 316 us of whole-DAC transient a corner) | about 14 CPU minutes at tt run alone; the three corners took 20 minutes wall on three cores |
| Corner crossings (`make crossings`, eight cases, 168 seeded cell runs, eight shutdown runs) | 24.8 minutes wall on seven cores (CROSSINGS_CORES=7) on 2026-12-25, on the single-finger mirror; the table is under Results |

## Known limits

Open items are listed in signoff/pending, which CI prints. Design failures met
so far, with their causes and fixes, are in doc/failures.rst, and the design
review with the test that covers each finding is in doc/design_review.rst.

The power row leaves out the sequencer, which runs in d_cosim without a
supply, so its figure is added from the flow bench's vectorless estimate. The
flow times the sequencer at ss_n40C_1v60 and ff_n40C_1v95, the kit's nearest
Liberty views, which are 20 mV below the slow corner's supply and away from
the fast corner's 1.98 V and 105 C, with one set of parasitics extracted at
typical. The models of the low-Vt devices carry no GIDL, so
droop at 105 C leaves out that share of the hold node's leakage. Synthesis of
the sequencer in tests/test_seq.tcl and in the flow excludes the kit's lpflow
cells, which Yosys would otherwise pick. CI took 142.7 CPU minutes and 72.9 minutes wall in its last clean-clone run
with sign-off on two cores, within the 150 CPU minutes allowed, with little
margin; most of it is the twelve whole-DAC runs and three shutdown runs. The sampled noise of a
unit is an estimate from .noise, because ngspice has no periodic noise
analysis, and it reads above the 0.14% that the DNL budget holds for it
(stretch row sampled_noise). The splitter's weights in the model come from
operating points, so the dip of vsplit after a bit change is not in the
model. Extraction gives capacitance only, so the 200 Ohm of metal 2 along the
switched rail and along the dump strap of the steering row is not simulated.
Each sample feed-through couples 0.12 fF to refline and lowers every unit by
about 0.10% (doc/failures.rst), a gain error that DNL does not see. The block benches (cell, droop, loop, array, the model's block
runs) keep a 5 to 10 fF stand-in on each top node for the run to the
steering cell, which the abutted row has replaced in the whole-DAC benches.
The model leaves out the edge glitch of the spare's swap, so its ripple
figures read the late level only. The transistors read about -0.04 LSB at
the four coarse transitions of the dac bench in which the spare leaves iout
while a unit fresh from calibration joins it, against -0.005 LSB in the
model (row model_agree), and a run at reltol 1e-5 shows that most of it is
solver error at the benches' reltol of 1e-4. At ff,
1.98 V and -40 C the bias leaves the unit's memory device 79 mV above its
Vdsat (bias_levels bench, schematic), below the 100 mV that the row
bias_headroom holds at the three corners, though the device stays saturated.
The all-code ramp on transistors runs with nominal devices only.
