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

## Block diagram

```
 iref (2 uA drawn by an external sink)
   |
 [ref_mirror]  cascoded PMOS 1:1 ---------- refline ----------+---------------------+
   | small uncascoded copy                                    | ref switch          | sampling switch S1
 [cas_bias] -> vcasp (back to ref_mirror), vcasn, vsplit  [steer_cell k] -- out --> iout ---+--- load
                                                              |  top[k]   -- dump --> vdd
                                                          [dm_cell k]     -- split -> nsplit -> [splitter] b2 b1 b0 -> iout
                                                           x33: units 0..30 thermometer,                   remainder -> dump
                                                           unit 31 feeds the splitter, cell 32 is the spare
 clk, rst_n, code[7:0] -> [laocalidac_seq] -> sample[32:0], sel_out/sel_ref/sel_split[32:0], b[2:0]
```

| Block | Source | Contents |
|---|---|---|
| ref_mirror | xschem/ref_mirror.sch | Low-voltage cascoded pfet_01v8 mirror, 2000 um2 a matched device, and an uncascoded eighth-current copy that starts the bias loop |
| cas_bias | xschem/cas_bias.sch | vcasp, vcasn from a replica of the unit stack, vsplit from a replica of the splitter |
| dm_cell | xschem/dm_cell.sch | Memory nfet_01v8 1/2, cascode 1/0.5, 0.51 pF MIM hold capacitor, complementary low-Vt S1 with half-size dummies, local drivers |
| steer_cell | xschem/steer_cell.sch | Switches to refline, iout, dump and nsplit; dump is the NOR of the other roles; every role change is make-before-break |
| splitter | xschem/splitter.sch | Eight common-gate units grouped 4-2-1-1 with two-way switches; the remainder goes to dump |
| unit_array | spice/unit_array.spice | 33 dm_cell and two edge dummies, typed out by spice/unit_array.tcl |
| laocalidac | spice/laocalidac.spice | Top level, written by hand, with estimated wire loads |
| laocalidac_seq | rtl/laocalidac_seq.sv | Input register, thermometer decode, start-up wait, 33-phase counter, spare substitution, glitch-free sample timing |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground; one supply for analog and logic |
| iref | in | Reference current, 2 uA drawn out of the pin. The pin sits at 0.38 V (slow), 0.67 V (typical) and 0.98 V (fast) (iref_pin_v of the cell bench, nominal, schematic), so the external sink needs compliance down to about 0.35 V |
| iout | out | Current sink, code x I_REF/8. Load it with at most 11 kOhm to vdd, so that it stays above 0.9 V at code 255 |
| clk | in | 1 MHz, 50% duty |
| rst_n | in | Asynchronous reset, active low. Hold it low over at least one rising clk edge and for at least 4 us after the supply ramp, because the reference needs about 20 us from power-up at slow before cell 0 calibrates |
| code[7:0] | in | Registered on the rising edge of clk |

## Operation

During reset, and for 16 clock periods after it is released, cell 0 samples
on refline continuously, so refline never floats and the large mirror gate
can settle. Then phase p (0 to 32) puts cell p on refline for one clock
period, with its sampling switch closed during the high half of clk. For
p <= 31 the spare takes the role of unit p. The output is valid 49 clock
periods after reset is released (16 for the wait and 33 for one full cycle),
with I_REF present.

In simulation the sequencer runs as RTL in Icarus through ngspice's d_cosim.
Its outputs reach the analog cells through XSPICE bridges with 1 ns edges,
which stand in for the standard-cell output stages, so the power figure
leaves out the logic and the logic's own gate delays are not simulated there.
The gate-level check of the sample timing is in tests/test_seq.tcl.

A code change takes effect at the next rising edge of clk, on the same edge
as the spare swap, and settles within 50 ns at the typical corner.

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem,
levels above in SPICE, estimated wire loads), simulated with ngspice. No
layout exists yet, so no figure is from an extracted netlist.

All figures are worst cases over the corners and seeds that each row names.
They come from the clean-clone CI run of 2026-12-23 (`bash .ci/run`, which runs
`signoff run signoff/laocalidac.toml`). The corners are tt (1.8 V, 27 C), slow
(ss, 1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 105 C, res and cap
low).

| Row | Limit | Result | Where | Runs |
|---|---|---|---|---|
| function_typical: coarse-transition DNL, nominal devices | at most 0.5 LSB | 0.013 LSB | tt | dac, schematic |
| dnl_coarse: coarse-transition DNL, 2 seeds | at most 0.5 LSB | 0.033 LSB | fast, seed 2 | dac, schematic |
| dnl_fine: steps from code 0 to 8 | at most 0.5 LSB | 0.014 LSB | fast | dac, schematic |
| fullscale: code 255 against 31.875 I_REF | within 2% | -0.084% | slow | dac, schematic |
| startup: code 255 at the first valid moment | within 2% | -0.078% | slow | dac, schematic |
| settle: code 127 to 128 to 0.5 LSB | at most 250 ns | 61 ns | fast | dac, schematic (the row names the extracted array, which is not drawn yet) |
| power: code 255, load included | at most 300 uW | 131 uW | tt | dac, schematic; the logic is not included |
| cal_error: calibrated unit, 20 seeds | within 1% | -0.994% | slow, seed 15 | cell, schematic |
| uncal_spread: static M1 copy, sigma of 20 seeds | printed | 4.8% | tt | cell, schematic |
| droop: over one 33-phase cycle | at most 0.5% | 0.21% (falling) | fast | droop, schematic, gmin 1e-15 |
| loop_stability: sampling loop phase margin | at least 45 deg | 83 deg | slow | loop, schematic |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | Icarus |
| dump_off_sampling: dump switch while sampling | at most 1 nA | 0.010 nA | fast | cell, schematic |
| refline_held: refline shift during hold | within 100 mV | -1.3 mV | fast | cell, schematic |

The model rows, the sequencer's bench around the model and the flow rows
are not built yet and stand in signoff/pending.

![Step DNL at the typical corner](doc/dnl_tt.png)

![Output current at the 127 to 128 step](doc/settle_tt.png)

Both plots are drawn by scripts/plots.tcl (`make plots`) from the typical run
of `make dac` (schematic).

## Use

You need the tools of this machine kind on PATH: ngspice 45 with its Icarus
bridge, xschem, Icarus Verilog, Yosys, tclsh and the `signoff` sign-off
command, with the SKY130 PDK in $PDK_ROOT. `signoff` is the project's sign-off
tool: it runs the benches at every corner and judges each figure against the
limits in signoff/laocalidac.limits.toml. Only its last line SIGNOFF PASS
means signed off; SIGNOFF OPEN means that every failure stands in
signoff/pending.

Run the whole DAC at the typical corner and print its figures:

    make dac

Run every test, then sign-off over all corners (this is what CI runs):

    make test

`make test` runs the measurement script's tests (tests/test_dac_post.tcl),
the sequencer tests (tests/test_seq.tcl: the RTL and its synthesised netlist
in Icarus, and the d_cosim subcircuit in ngspice), then `signoff run`.

## Benches

| Bench | Deck | What it does |
|---|---|---|
| cell | benches/cell.spice | ref_mirror, cas_bias, a test cell and a second cell holding refline. The test cell calibrates from an empty hold capacitor, then again from its held level, and is read on a 1.2 V load. Prints the calibrated error, the mirror copy error and the hold error apart, the dump switch current while sampling, refline during hold, and a static M1 copy for the uncalibrated spread |
| droop | benches/droop.spice | The same fixture, the test cell held on the output for 33 us while the second cell samples every phase. Prints the largest absolute change of the unit current (droop_pct) with its sign, at gmin 1e-15, and the same at gmin 1e-12 |
| loop | benches/loop.spice | .ac of the sampling loop by voltage and current injection at the test cell's ref switch (Tian's method), every element in place |
| dac | benches/dac.spice | The whole DAC with the sequencer in d_cosim. Supply ramp with I_REF from time 0 and every hold capacitor empty, code 255 from the start, read at the first valid moment, then codes 0 to 8, both sides of every coarse step and 255, one clock period each. benches/dac_post.tcl computes the figures and prints each coarse transition with its phases and swapped units |

One planted fault is run by sign-off: tests/faults/wide_s1.patch, a deliberate
test bug that draws the NMOS half of S1 4 um wide, must make the droop row
fail.

Every bench feeds its signals through a source resistance with 1 ns edges and
runs with reltol 1e-4 and Gear integration. The code stimulus of the dac bench
is typed out by benches/dac_stimulus.tcl.

## Run time and records

These were run once on this machine (8 cores) and are not repeated by CI:

| What | Result |
|---|---|
| One whole-DAC run at typical (`make dac`) | 11 CPU minutes, against a budget of 8; most of it is device evaluation of the 33 steer cells |
| The whole CI run (`bash .ci/run`) on a clean clone, with the planted fault | 20.3 minutes wall, 104 CPU minutes |
| The dac bench at reltol 1e-5 against 1e-4, typical corner | dnl_coarse_lsb 0.01283 against 0.01322 LSB, a change of 0.0004 LSB; fullscale_error_pct 0.0167 against 0.0179 |
| The droop bench at gmin 1e-15 and 1e-12, fast corner | droop_pct 0.207% and 0.102%; they differ by more than 0.05%, so the droop row is taken at gmin 1e-15, where the kit's junction leakage dominates |

## Known limits

Open items are listed in signoff/pending, which CI prints. Design failures met
so far, with their causes and fixes, are in doc/failures.rst, and the design
review with the test that covers each finding is in doc/design_review.rst.
