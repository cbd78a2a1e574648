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
every unit is recalibrated every 33 us at 1 MHz. Random mismatch of the unit
transistors is calibrated out. What remains is the copy error of the
reference mirror, common to all units, and the charge injection and droop of
each cell.
The datasheet, doc/datasheet.rst, gives the transfer, the error budget and
the conditions of use.

## Block diagram

```
 iref (2 uA drawn by an external sink, 11 pF on chip)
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
| ref_mirror | xschem/ref_mirror.sch | pfet_01v8 pair of four 40/20 devices in series a side (3200 um2), its gate driven from iref by a low-Vt NMOS follower with a 20 kOhm tail to vss, low-Vt cascodes, 11 pF of MIM on iref, a bias copy for cas_bias, and the shutdown devices (tail switch, gate pull-up, iref clamp) with the tail cut that acts without I_REF |
| cas_bias | xschem/cas_bias.sch | vcasp from a low-Vt replica of the mirror's cascodes, vcasn from a replica of the unit stack, vsplit from a replica of the splitter, each pulled to its off level while en is low |
| dm_cell | xschem/dm_cell.sch | Memory nfet_01v8 1/2, cascode 4/1, 0.51 pF MIM hold capacitor, complementary low-Vt S1 with half-size dummies, local drivers |
| steer_cell | xschem/steer_cell.sch | Switches to refline, iout, dump and nsplit; dump is the NOR of the other roles; every role change is make-before-break |
| splitter | xschem/splitter.sch | Eight common-gate units grouped 4-2-1-1 with two-way switches; the remainder goes to dump |
| unit_array | spice/unit_array.spice, layout/unit_array.tcl | 33 dm_cell, two end dummies and 70 dummy MIM capacitors in the edge strips, typed out by spice/unit_array.tcl and drawn by the Magic script |
| laocalidac | spice/laocalidac.spice | Top level, written by hand, with estimated wire loads outside the drawn array and the header that en opens on the steering cells' supply |
| laocalidac_seq | rtl/laocalidac_seq.sv | Reset synchroniser and clock gate, start-up wait (parameter WAIT_CLOCKS, 24), 33-phase counter, output code with slew and soft start, thermometer decode, spare substitution, glitch-free sample timing, outputs cleared by en |
| laocalidac_model | rtl/laocalidac_model.sv | Real-number model of the analog part, driven by the sequencer's outputs: each cell's held current with its hold error, droop and output slope, the splitter's measured weights, and the load line |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground; one supply for analog and logic |
| iref | in | Reference current, 2 uA drawn out of the pin by your sink. The pin sits at 0.68 V (slow), 0.93 V (typical) and 1.19 V (fast), and between 0.67 V and 1.22 V at the eight corner crossings (iref_pin_v of the cell bench, nominal devices, schematic mirror), so the sink must keep its current with its terminal at 0.6 V or above. Your source may add 0 to 10 pF to the pin |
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
low, two of which synchronise the release. Then phase p (0 to 32) puts cell p
on refline for one clock period, with its sampling switch closed during the
high half of clk. For p <= 31 the spare takes the role of unit p. The output
is valid 57 clock periods after that edge (24 for the wait and 33 for one
full cycle), with I_REF present.

The reference settles 16.8 us after the start of a 2 us supply ramp at slow,
and 23.4 us with 10 pF on iref (cell bench, schematic), while cell 0 samples
until 26.5 us when rst_n is released right after the clock edge at 2 us. The
wait therefore holds 3 clock periods of margin with a 10 pF source and 9 with
2 pF.

### Reference mirror

The mirror's random copy error enters every unit and no calibration removes
it, so it sets most of the calibrated unit error. The pair's gate is driven
from the iref pin through a low-Vt NMOS follower, which puts the gate about
0.52 V below the pin, and the pair runs in strong inversion. Each side is
four 40/20 pfet_01v8 in series, because the simulated models stop pfet_01v8 at
L = 20.2 um. The follower's tail is a 20 kOhm res_high_po to vss, not a copy
of the mirror, so the all-off state can't hold. The level shift makes the
iref pin the dominant pole of a loop, and 11 pF of MIM on iref keeps that
loop stable with any source capacitance from 0 to 10 pF.

| Corner | Pair Vsg | Overdrive | gm/I | Pair gate | iref pin | Copy sigma, 20 seeds |
|---|---|---|---|---|---|---|
| slow | 1.469 V | 0.30 V | 6.3 /V | 0.151 V | 0.676 V | 0.103% |
| tt | 1.396 V | 0.34 V | 5.5 /V | 0.404 V | 0.931 V | 0.091% |
| fast | 1.306 V | 0.37 V | 4.9 /V | 0.674 V | 1.193 V | 0.081% |

The operating points are from the cell bench (nominal, schematic), and the
sigma is that of mirror_error_pct over the 20 seeds of the cal_error row.
The pair's Vsd stays 0.14 V (slow) to 0.25 V (fast) above its Vdsat, with
vcasp from a low-Vt replica of the cascodes. The follower's tail draws
7.5 uA at slow, 21 uA at tt and 39 uA at fast.

In simulation the sequencer runs as RTL in Icarus through ngspice's d_cosim.
Its outputs reach the analog cells through XSPICE bridges with 1 ns edges,
which stand in for the standard-cell output stages, so the dac bench's power
figure leaves out the logic and the logic's own gate delays are not simulated
there. The flow bench gives the logic's power (25.2 uW at tt and 1 MHz, a
vectorless estimate) and area (7088 um2), and the gate-level check of the
sample timing is in tests/test_seq.tcl.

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

While en is low, local inverters in ref_mirror and cas_bias open the
follower's tail, pull the pair's gate and vcasp to vdd, and pull vcasn and
vsplit to vss. With vcasn at vss every unit's cascode is off, so no cell sinks
current whatever its hold capacitor holds. An nfet clamp (1/8) holds iref at
vss, so your sink can't pull the pin below vss. Its leakage with en high is
6.6 pA at fast, 0.0003% of I_REF. A 20/0.5 pfet header cuts the supply of
the steering cells' drivers, which would otherwise leak 7.5 uA at fast.

With en high and no I_REF, the follower's tail would see the whole supply. The
tail switch is therefore closed only while a copy of the pair's current, or a
detector of a low pin at power-up, holds its gate high, and the tail opens
once the pair current falls to a few percent. At slow this takes 50 to 100 us
after en in the cold (block runs), which is longer than the shutdown bench
reads (signoff/pending).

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

The picture is drawn from the GDS by layout/unit_array_png.py
(`make layout-png`). The reference mirror, the steering cells, the splitter
and the bias are not drawn yet, so the runs between them and the array keep
estimated wire loads in spice/laocalidac.spice.

Extraction in signoff/unit_array.toml (capacitance only) puts 130 fF on
refline, 162 fF on vcasn and 1.6 fF on each top node inside the array. Two
effects of Magic's extraction make the extracted hold node slightly
different from the drawing. The diffusion that S1 shares with a shorted
dummy is written about 1.7 times (0.67 um2 against 0.40 um2 drawn), so
junction leakage and droop on the extracted cell read high. A lone MIM
capacitor also extracts with about 23 fF of plate-to-plate wiring capacitance
beside the device model, about 4.5% of the hold capacitance.

## Results

The unit array and dm_cell are extracted from the layout (capacitance only),
and the other blocks are simulated as schematics (leaf cells netlisted from
xschem, levels above in SPICE) with estimated wire loads, in ngspice. A row's
run is "extracted" where the bench simulates the extracted array or cell: the
dac bench holds the extracted array, and the cell, droop and loop benches the
extracted dm_cell. The reference mirror, the bias, the steering cells and the
splitter are not drawn yet, which is why sign-off prints "on the schematic"
for the laocalidac rows.

Each figure is the worst over the corners and seeds that the row names, from
the clean-clone CI run of 2026-12-24 on the commit that decoupled the steering
rail, after the shutdown pin, the slewed codes, the 4/1 cascode and the eight
corner crossings were merged
(`bash .ci/run`, which runs `signoff run` on signoff/unit_array.toml and
signoff/laocalidac.toml). The corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap
low).

| Row | Limit | Result | Where | Run |
|---|---|---|---|---|
| function_typical: coarse-transition DNL, nominal devices | at most 0.5 LSB | 0.012 LSB | tt | dac, extracted array |
| dnl_coarse: coarse-transition DNL, 2 seeds | at most 0.5 LSB | 0.039 LSB | fast, seed 1 | dac, extracted array |
| dnl_fine: steps from code 0 to 8, 2 seeds | at most 0.5 LSB | 0.060 LSB | slow, seed 1 | dac, extracted array |
| fullscale: code 255 against 31.875 I_REF | within 2% | -0.136% | fast | dac, extracted array |
| startup: code 255 at the first valid moment | within 2% | 0.144% | tt | dac, extracted array |
| settle: code 127 to 128 to 0.5 LSB | at most 250 ns | 65.1 ns | fast | dac, extracted array |
| power: code 255, load included | at most 300 uW | 169 uW analog, 196 uW with the logic | tt | dac, extracted array; the logic's 27.1 uW from the flow bench |
| cal_error: calibrated unit, 20 seeds | within 1% | 0.355% | fast, seed 14 | cell, extracted dm_cell |
| first_cal: cells 0 and 1 after the earliest reset release, 20 seeds | within 1% | 0.336% | fast, seed 14 | cell, extracted dm_cell |
| uncal_spread: static M1 copy, sigma of 20 seeds | printed | 3.8% | slow | cell, schematic copy |
| droop: over one 33-phase cycle | at most 0.5% | 0.375% | fast | droop, extracted dm_cell, gmin 1e-15 |
| loop_stability: sampling loop phase margin | at least 45 deg | 81.8 deg | slow | loop, extracted dm_cell |
| iref_loop_stability: level-shift loop, 0 to 10 pF on iref | at least 45 deg | 62.6 deg | fast | iref_loop, schematic |
| model_agree: model against transistors, 31 coarse transitions | at most 0.1 LSB | 0.012 LSB | fast | model, extracted array beside the model |
| model_inl: all-code INL (stretch) | at most 0.25 LSB | 0.082 LSB | fast | model |
| model_mismatch: worst DNL of 200 draws, 2 seeds (stretch) | at most 0.5 LSB | 0.206 LSB | slow, seed 2 | model |
| model_dnl: all-code DNL, nominal devices | at most 0.5 LSB | 0.007 LSB | tt | model |
| sequencer_bench: failed checks around the model | 0 | 0 | | Verilator |
| sequencer_reset: unknown outputs after reset and in shutdown | 0 | 0 | | Icarus |
| flow_setup: worst setup slack, slow and fast, 5% derate | at least 0 | 13.4 ns | slow Liberty | flow, routed |
| flow_hold: worst hold slack, slow and fast, 5% derate | at least 0 | 0.211 ns | fast Liberty | flow, routed |
| flow_violations: routing violations | 0 | 0 | | flow, routed |
| sampled_noise: sampled noise of a unit, rms (stretch, estimate) | at most 0.14% | 0.183%, missed | slow | noise, extracted dm_cell |
| dump_off_sampling: dump switch while sampling | at most 1 nA | 0.010 nA | fast | cell, extracted dm_cell |
| refline_held: refline shift during hold | within 100 mV | -4.3 mV | fast | cell, extracted dm_cell |
| shutdown_supply: analog supply with en low, I_REF present or absent | at most 0.1 uA | 0.0048 uA | tt | shutdown, extracted array |
| shutdown_supply_fast: the same at fast | at most 5 uA | 0.284 uA | fast | shutdown, extracted array |
| shutdown_iout: iout with en low | at most 0.1 uA | 0.73 nA | fast | shutdown, extracted array |
| noiref_supply: supply with en high and no I_REF, less the supply in operation | at most 0 | +4.08 uA, missed | slow | shutdown, extracted array |
| startup_en: code 255 at the first valid moment after the earliest en release | within 2% | 0.113% | tt | shutdown, extracted array |
| first_cal_en: cells 0 and 1 after the earliest en release, 2 seeds | within 1% | -0.262% | slow, seed 1 | cell_wake, extracted dm_cell |
| array_cal_error: one cell of the array, nominal devices | within 1% | -0.124% | fast | array, extracted array |
| array_injection: held cell against the mirror's current | within 0.2% | -0.129% | fast | array, extracted array |

The shutdown bench's figures at each corner, nominal devices:

| Corner | Shutdown supply, I_REF present / absent | iout in shutdown | iref pin, lowest in shutdown | Supply, en high and no I_REF | Supply in operation, code 255 | Start-up from en |
|---|---|---|---|---|---|---|
| tt | 4.8 / 3.1 nA | 0.13 nA | -0.5 mV | 1.2 uA | 30.0 uA | 0.113% |
| slow | 3.7 / 2.3 nA | 0.06 nA | -0.4 mV | 20.1 uA | 16.0 uA | 0.047% |
| fast | 284 / 282 nA | 0.73 nA | -0.6 mV | 9.6 uA | 56.3 uA | -0.110% |

With en high and no I_REF, the supply is read 8 to 10 us after en. At tt and
fast the tail has opened by then, and block runs of mirror, bias and one cell
fall to 0.19 uA (tt) and 0.45 uA (fast) 20 us after en. At slow it opens 50 to
100 us after en, so the bench reads the closed tail, and row noiref_supply
is missed there (signoff/pending). The cell_wake bench's ideal sink holds the
clamped pin at -52 to -72 mV in shutdown.

DRC of dm_cell and unit_array is clean in the kit's KLayout deck and in
Magic's full rules, and LVS matches (signoff/unit_array.toml). Antenna and
density rules are not run. signoff/unit_array.toml ends SIGNOFF PASS.
signoff/laocalidac.toml ends SIGNOFF OPEN, because noiref_supply misses at
slow and stands in signoff/pending. Every planted fault is caught: wide_s1 by
droop (1.06%), split_b0_wide by model_dnl (1.22 LSB), spare_late by
sequencer_bench (825 failed checks) and hold_cap_open by LVS. The stretch row sampled_noise is missed and gates
nothing. The datasheet (doc/datasheet.rst) gives the transfer, the error
budget and the model's comparison with seeded runs.

The mirror's copy sigma over the 20 seeds of the cal_error row is 0.091% at
tt, 0.103% at slow and 0.081% at fast (mirror_error_pct of the same run). The
droop figure on the extracted cell reads high, because Magic writes the hold
diffusion that S1 shares with its dummy about 1.7 times.

The whole-DAC figures of the same run, nominal and with each seed:

| Corner | Devices | Coarse DNL | Fine DNL | Full scale | Start-up | Settle |
|---|---|---|---|---|---|---|
| tt | nominal | 0.012 LSB | 0.002 LSB | 0.007% | 0.144% | 52.4 ns |
| tt | seed 1 / 2 | 0.033 / 0.035 LSB | 0.054 / 0.048 LSB | -0.147% / -0.013% | -0.027% / 0.111% | 50.6 / 54.3 ns |
| slow | nominal | 0.006 LSB | 0.004 LSB | -0.036% | 0.040% | 27.8 ns |
| slow | seed 1 / 2 | 0.029 / 0.027 LSB | 0.060 / 0.053 LSB | -0.225% / -0.061% | -0.156% / 0.024% | 32.1 / 30.0 ns |
| fast | nominal | 0.014 LSB | 0.005 LSB | -0.136% | -0.143% | 65.1 ns |
| fast | seed 1 / 2 | 0.039 / 0.035 LSB | 0.049 / 0.043 LSB | -0.265% / -0.152% | -0.277% / -0.169% | 65.3 / 63.0 ns |

Before the steering rail had its decoupling capacitor, the seeded coarse DNL
of the same design read 0.052 to 0.061 LSB and the seeded fine DNL 0.037 to
0.048 LSB (CI run of the same day).

The seeded runs of the previous design (schematic array, 2000 um2 mirror on
the iref pin) reached a fine DNL of 0.123 LSB at slow, seed 2, with step 3 to
4 the worst. The fullscale and startup rows are judged on the nominal runs;
the seeded figures above are printed by the same runs and judged by no row.

![Step DNL at the typical corner](doc/dnl_tt.png)

![Output current at the 127 to 128 step](doc/settle_tt.png)

Both plots are drawn by scripts/plots.tcl from the typical dac run of the CI
run above (`make plots` draws them from the last `make dac`).

### Corner crossings

The benches were run once, outside CI, at the eight crossings of ss and ff,
1.62 and 1.98 V, and -40 and 105 C, with `make crossings` (scripts/crossings.tcl,
which writes build/crossings/crossings.md) on 2026-12-24. Every case takes res
and cap low, because a smaller hold capacitor turns the same switch charge
into a larger step on the hold node. The cell bench ran with the 20 seeds of
the cal_error row, and the droop, loop and iref_loop benches with nominal
devices. dm_cell is extracted, and the other blocks are schematics. At every
crossing the mean hold error of the 20 seeds must stay within 0.2%, the
common offset that the error budget holds for charge injection and droop, and
the calibrated error within 0.5% on every seed.

| Case | Hold error, mean of 20 seeds | Hold error, worst seed | Cal error, worst seed | First cal, worst seed | Mirror sigma | iref pin | Droop | Sampling loop margin | iref loop margin |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap low | -0.047% | -0.141% (seed 11) | -0.276% (seed 1) | -0.277% (seed 1) | 0.103% | 0.685 V | 0.002% | 80.7 deg | 61.6 deg |
| ss, 1.62 V, 105 C, res and cap low | +0.065% | +0.269% (seed 5) | +0.382% (seed 5) | +0.374% (seed 5) | 0.080% | 0.765 V | 0.354% | 86.7 deg | 63.8 deg |
| ss, 1.98 V, -40 C, res and cap low | +0.005% | +0.079% (seed 15) | +0.277% (seed 18) | +0.285% (seed 18) | 0.103% | 1.143 V | 0.003% | 87.9 deg | 60.4 deg |
| ss, 1.98 V, 105 C, res and cap low | +0.011% | +0.121% (seed 15) | +0.252% (seed 14) | +0.255% (seed 14) | 0.080% | 1.218 V | 0.354% | 88.0 deg | 62.7 deg |
| ff, 1.62 V, -40 C, res and cap low | +0.006% | +0.208% (seed 15) | +0.333% (seed 14) | +0.344% (seed 14) | 0.104% | 0.665 V | 0.006% | 87.1 deg | 61.2 deg |
| ff, 1.62 V, 105 C, res and cap low | +0.037% | +0.172% (seed 15) | +0.300% (seed 14) | +0.297% (seed 14) | 0.081% | 0.742 V | 0.376% | 87.8 deg | 63.5 deg |
| ff, 1.98 V, -40 C, res and cap low | +0.083% | +0.282% (seed 15) | +0.435% (seed 14) | +0.441% (seed 14) | 0.104% | 1.118 V | 0.007% | 88.1 deg | 60.2 deg |
| ff, 1.98 V, 105 C, res and cap low | +0.079% | +0.230% (seed 15) | +0.356% (seed 14) | +0.340% (seed 14) | 0.081% | 1.193 V | 0.375% | 88.2 deg | 62.6 deg |

The whole DAC at ff, 1.62 V and 105 C (res and cap low, nominal devices)
gave a coarse DNL of 0.012 LSB, a full-scale error of -0.21%, a start-up
error of -0.12% and settling in 40.8 ns (extracted array).

These crossings ran before the cell fixture's load on vcasn was raised from
130 fF to 0.8 pF, the gate load of the 31 left-out 4/1 cascodes. The CI run
in the results above has the new load at tt, slow and fast, and the
crossings were not run again with it.

With the first cascode (1/0.5) the hold error at ff, 1.98 V and -40 C was
+0.267% with nominal devices, and the seeded calibrated error reached 0.669%.
The memory device had only 0.167 V of Vds there, so the step of the top node
from its calibration level to its read level moved the held current. The
cascode is now 4/1 (doc/failures.rst gives the split of that offset).

### All-code ramp

The whole DAC was ramped through every code on transistors, once, outside
CI, with `make ramp` (benches/ramp.spice, 2026-12-24, nominal devices,
extracted array, other blocks schematic). With slew 1 and code 255 from
power-up, the output code is held at 0 until the valid moment at 59 us and
then steps once a clock period, and each code is read 0.7 to 0.95 us after
its edge. The deck reads back the splitter bits of every code and stops on a
step out of place. benches/linearity.tcl gives the endpoint INL and DNL.

| Corner | DNL, worst step | INL |
|---|---|---|
| tt | 0.016 LSB (31 to 32) | 0.023 LSB (code 31) |
| slow | 0.020 LSB (31 to 32) | 0.021 LSB (code 31) |
| fast | 0.022 LSB (226 to 227) | 0.091 LSB (code 112) |

Every step is within 0.5 LSB of one LSB at every corner (row ramp_dnl of
benches/ramp.toml, a configuration that CI does not run). At the fast corner
the INL follows the 33-code triangle that droop gives the model.

![All-code ramp on transistors](doc/ramp_dnl.png)

The shutdown and cell_wake benches were run once at the two supply and
temperature crossings with nominal devices (`signoff sim signoff/laocalidac.toml
shutdown --corner slow --at vdd=1.98`, and `--corner fast --at vdd=1.62`).
At ss, 1.98 V and -40 C the shutdown supply was 0.004 uA, the supply with en
high and no I_REF 0.92 uA against 33.8 uA in operation, startup_en 0.24% and
first_cal_en 0.104%. At ff, 1.62 V and 105 C they were 0.21 uA, 6.1 uA against
31.5 uA, -0.15% and 0.057%.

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
signoff/laocalidac.limits.toml and signoff/unit_array.toml. Only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending.

Run the whole DAC at the typical corner and print its figures:

    make dac

Run every test, then sign-off of both configurations over all corners (this
is what CI runs):

    make test

`make test` builds the netlists and the layout and runs the script tests:
the dac bench's measurement (tests/test_dac_post.tcl), INL and DNL and the
model bench's parameter derivation (tests/test_linearity.tcl), the sequencer
(tests/test_seq.tcl: the RTL and its synthesised netlist in Icarus, and the
d_cosim subcircuit in ngspice), the start-up wait of the cell_wake and
shutdown benches against the RTL (tests/test_bench_wait.tcl), the model on
known answers
(tests/test_model.tcl), the flow's report reading (tests/test_flow.tcl) and
the sequencer testbench against known bad sequencers
(tests/test_sequencer.tcl) and the reduction of the corner crossings
(tests/test_crossings.tcl). Then it runs `signoff run` on
signoff/unit_array.toml and signoff/laocalidac.toml.

Run the stock flow on the sequencer alone with `make flow`, and set the
model's mismatch draws beside seeded whole-DAC runs with `make model-compare`
(outside CI, about an hour on two cores).

Two longer runs are make targets outside CI. `make ramp` ramps the whole DAC
through every code at tt, slow and fast (about 20 minutes on three cores) and
redraws doc/ramp_dnl.png, which needs gnuplot. `make crossings` runs the cell,
droop, loop, iref_loop and dac benches at the eight corner crossings (about
30 minutes on three cores) and exits non-zero on any case that misses its
target.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/unit_array.toml | analog | DRC in the kit's KLayout deck and Magic's full rules, LVS of dm_cell and unit_array, the array bench on the extracted array at tt, slow and fast, and the fault hold_cap_open |
| signoff/laocalidac.toml | models | every row of the specification and the project's own rows, on the extracted array and dm_cell with the other blocks as schematics, the model, the sequencer's benches and the flow, and the faults wide_s1, split_b0_wide and spare_late |

## Benches

| Bench | Configuration | Deck | What it does |
|---|---|---|---|
| cell | laocalidac | benches/cell.spice | ref_mirror, cas_bias, a test cell and a second cell holding refline, with the sequencer's start-up timing and rst_n released right after the first clock edge. The test cell plays cell 0, which samples from reset through the wait and phase 0, and a third cell plays cell 1, which first samples from an empty hold capacitor in phase 1; the worse of the two is first_cal_error_pct. The test cell then calibrates again from its held level and is read on a 1.2 V load. Prints the calibrated error, the mirror copy error and the hold error apart, the dump switch current while sampling, refline during hold, the iref pin's level, the reference's start-up time, and a static M1 copy for the uncalibrated spread |
| droop | laocalidac | benches/droop.spice | The same fixture, the test cell held on the output for 33 us while the second cell samples every phase. Prints the largest absolute change of the unit current (droop_pct) with its sign, at gmin 1e-15, and the same at gmin 1e-12 |
| loop | laocalidac | benches/loop.spice | .ac of the sampling loop by voltage and current injection at the test cell's ref switch (Middlebrook's combination of the two), every element in place |
| iref_loop | laocalidac | benches/iref_loop.spice | .ac of the mirror's level-shift loop, broken between the iref pin and the follower's gate, with 0, 2 and 10 pF of source capacitance; prints each margin and the worst |
| cell_wake | laocalidac | benches/cell_wake.spice | The cell fixture with a steady supply and I_REF, en low from the start and every hold capacitor empty, and en released 0.2 us after the clock edge at 3 us. Cells 0 and 1 are read after their first calibrations exactly as in the cell bench, relative to the wait; the worse of the two is first_cal_en_error_pct. Prints the iref pin's level in shutdown with the fixture's ideal 2 uA source |
| shutdown | laocalidac | benches/shutdown.spice | The whole DAC as in the dac bench, with I_REF drawn by a kit nfet_01v8 mirror fed 2 uA, which can't pull the pin below vss, and the clock running throughout. A 2 us supply ramp with en low, then the analog supply and iout in shutdown with I_REF present and absent, 10 us with en high and I_REF absent, en low again with the sink on, and the earliest en release at 23.2 us with code 255. Reads iout at the first valid moment against 31.875 x the current out of iref, and the analog supply in the same period. The analog supply is the current from vdd into the DAC, dump included and load excluded |
| dac | laocalidac | benches/dac.spice | The whole DAC with the extracted unit array and the sequencer in d_cosim. The supply ramps over 2 us with I_REF from time 0 and every hold capacitor empty, and rst_n is released at 2.2 us, right after the first rising clk edge. Code 255 is read at the first valid moment, (35 + WAIT_CLOCKS) us, which benches/dac_stimulus.tcl takes from the RTL. Codes 0 to 8, both sides of every coarse step and 255 follow, one clock period each. benches/dac_post.tcl computes the figures and prints each coarse transition with its phases and swapped units |
| model | laocalidac | benches/model.tcl | Command bench. Block runs at the run's corner give the model's parameters: 16 cells calibrated in turn from the reference mirror, held, and read right after calibration, at three output levels and again 1.6 to 16.6 us later (hold error, droop rate and output slope of each cell, the mirror's copy error, the load's resistance), 4 cells calibrated in turn from hold capacitors at 0 V and read right after (the first-calibration error), and DC sets of mirror, cell and splitter (the splitter's weights and slope, and in seeded runs the spread of the mirror and the branches). With nominal devices it also runs the whole DAC on transistors (the dac bench's deck) and prints the largest difference of the 31 coarse-transition DNLs between model and transistors, and the model's all-code INL and DNL. With a seed it draws 200 sets of cell and splitter errors from the run's own spreads and prints the worst all-code DNL. benches/linearity.tcl computes INL and DNL |
| noise | laocalidac | benches/noise.spice | .noise of the closed sampling loop. The noise on the hold node, integrated from 30.3 kHz to 10 GHz and taken through M1's gm, gives an estimate of the sampled noise of a unit |
| sequencer | laocalidac | benches/sequencer.tcl | Self-checking testbench (benches/sequencer_tb.sv) of the sequencer driving the model, in Verilator: one role per cell, sample only on refline and clear of role changes, the spare substitution, the start-up wait read from the RTL, the thermometer decode and splitter bits of the output code, after reset, after a second reset in mid-cycle and after every wake-up, and 612 codes of the model's output against code x LSB within the INL of its parameters. en falls in both halves of the clock: every output and the model's current must be zero at once and throughout, and the gated clock and every flip-flop but the synchroniser must hold still. Each slewed mode runs after reset and after wake-up, with soft start (no unit on iout, bits 0 and no current before the valid moment), steps of exactly one LSB toward code on the divider's edges, reversals and extensions mid-ramp, both ends of the range and all twelve changes between the four modes, with the model read against the output code after each valid moment. Then the reset test in Icarus, with en low from time 0 and falling mid-cycle. Prints failures and reset_unknowns |
| flow | laocalidac | benches/flow.tcl | The kit's stock OpenROAD flow (ORFS, sky130hd, flow/config.mk and flow/constraint.sdc) on laocalidac_seq, lpflow cells excluded, then OpenSTA on the routed design at the slow and at the fast Liberty with a 5% derate. Prints the worst setup and hold slack, the routing violations, the cell area and the power |
| ramp | benches/ramp.toml, outside CI | benches/ramp.spice | The whole DAC as in the dac bench, with en high, slew 1 and code 255 from power-up. The output code is held at 0 until the valid moment, then steps once a clock period, and each of the 256 codes is read 0.7 to 0.95 us after its edge, with its splitter bits read back. benches/linearity.tcl prints dnl_lsb and inl_lsb |
| array | unit_array | benches/array.spice | The extracted unit_array with the reference mirror, bias and two steering cells. Cell 29, at the end far from the pins, is calibrated from an empty hold capacitor and then again from its held level, held, and read on a 1.2 V load, while the spare holds refline. Prints cal_error_pct and hold_error_pct |

LVS drops the S1 dummies as shorted devices, so the array bench is the check
that sees them. Removing cell 29's NMOS dummy from the extracted netlist moved
hold_error_pct by 0.6 to 1.1% and its PMOS dummy by 0.14 to 0.73% over the
three corners, so the row array_injection (within 0.2%, the common-offset
budget of charge injection and droop) fails on a missing NMOS dummy at every
corner and on a missing PMOS dummy at tt and fast.

The dac bench saves only the vectors that its measures read, and sets
`xtrtol=7`, because ngspice lowers trtol from 7 to 1 in any deck with XSPICE
devices, which nearly doubles the time points. Every bench feeds its signals
through a source resistance with 1 ns edges and runs with reltol 1e-4 and
Gear integration. The code stimulus of the dac bench is typed out by
benches/dac_stimulus.tcl.

### Planted faults

Each fault is a deliberate test bug applied by sign-off to a copy of the
project, and must fail the item that it names.

| Fault | Configuration | Patch | Must fail |
|---|---|---|---|
| wide_s1 | laocalidac | tests/faults/wide_s1.patch widens the NMOS half of S1 to 4 um in the schematic and in the layout, where it moves under the hold capacitor | row droop (1.06% at fast in the CI run, extracted cell) |
| split_b0_wide | laocalidac | tests/faults/split_b0_wide.patch draws the splitter's b0 unit 2 um wide instead of 1 um | row model_dnl, on the model's all-code DNL with the splitter's measured weights |
| spare_late | laocalidac | tests/faults/spare_late.patch makes the spare copy the role of the present phase instead of the coming one | row sequencer_bench |
| hold_cap_open | unit_array | tests/faults/hold_cap_open.patch leaves out the via from the hold node to the hold capacitor's top plate | LVS of dm_cell |

## Run time and records

These were run once on this machine (8 cores) and are not repeated by CI:

| What | Result |
|---|---|
| One whole-DAC run at typical, nominal devices, extracted array (`signoff sim signoff/laocalidac.toml dac --corner tt --samples 0`) | 6.8 CPU minutes for the whole command, extraction and model loading included, against a budget of 8; 8.3 before the steering rail's decoupling capacitor, 7.7 with the 1/0.5 cascode and no decoupling, 6.6 without the header |
| The shutdown bench at one corner (`signoff sim signoff/laocalidac.toml shutdown --corner tt --samples 0`, and the same at slow and fast) | 2.5 CPU minutes at tt, 3.2 at slow and 3.3 at fast, extraction included, against a budget of 5 |
| The cell_wake bench (`signoff sim signoff/laocalidac.toml cell_wake -j 3`, 2 seeds at tt, slow and fast) | 2.4 CPU minutes for the six runs, 0.4 a run; 20 seeds would take about 24 |
| The same deck before the save list and trtol 7, run alone with `/usr/bin/time -v ngspice -b run.sp` | 6.8 CPU minutes for ngspice alone, and 3.8 after, on the schematic array |
| The whole CI run (`bash .ci/run`) on a clean clone with an empty HOME, both configurations and all four planted faults | 38.3 minutes wall and 155 CPU minutes on the commit with the decoupled steering rail, against the 150 CPU minutes allowed (signoff/pending); sign-off of laocalidac.toml took 18.3 minutes for its rows and 7.6 for its faults. The run before the decoupling took 45.4 minutes and 190 CPU minutes. Before the shutdown pin and slewed codes, 23.1 minutes and 107 CPU minutes |
| One nominal model run in CI (block runs, the whole DAC and the model) | 6.3 to 6.8 CPU minutes, of which the whole-DAC run takes 5.7 to 6.3; a seeded run takes 0.7 to 0.9 |
| The flow bench in CI | about 3.6 CPU minutes, of which ORFS takes about 3.3 |
| The model's draws beside seeded whole-DAC runs (`make model-compare`) at three corners, two seeds each | about 93 CPU minutes; the summary is in the datasheet |
| The dac bench at reltol 1e-5 and trtol 1 against the bench's 1e-4 and trtol 7, typical corner, schematic array | dnl_coarse_lsb 0.01283 against 0.01323 LSB, dnl_fine_lsb 0.01199 against 0.01271 LSB, settle_ns 49.99 against 48.96 |
| The droop bench at gmin 1e-15 and 1e-12, fast corner, extracted dm_cell | droop_pct 0.370% and 0.269% in the CI run; they differ by more than 0.05%, so the row is taken at gmin 1e-15, where the kit's junction leakage dominates |
| All-code ramp (`make ramp`, 316 us of whole-DAC transient a corner) | about 14 CPU minutes at tt run alone; the three corners took 20 minutes wall on three cores |
| Corner crossings (`make crossings`, eight cases, 3 cores, 168 seeded cell runs) | 30.9 minutes wall and 80 CPU minutes on the commit with the 4/1 cascode; the table is under Results |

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
cells, which Yosys would otherwise pick. CI takes 155 CPU minutes, above the
150 allowed (signoff/pending), mostly in its 16 whole-DAC runs and 69
cell-level runs. The sampled noise of a unit is an
estimate from .noise, because ngspice has no periodic noise analysis, and it
reads above the 0.14% that the DNL budget holds for it (stretch row
sampled_noise). The splitter's weights in the model come from operating
points, so the dip of vsplit after a bit change is not in the model. With en
high and no I_REF, the reference at slow keeps its tail closed for 50 to
100 us before it finds its low-current state, and in that time it draws more
than in operation (row noiref_supply, in signoff/pending). The tail detector
in the reference (a copy of the pair current against a low-Vt device on the
pair's gate) has about 1.9 times margin at fast in operation, from an
operating point, and has not been run with mismatch or at the passive
crossings. The all-code ramp on transistors runs with nominal devices only.
