Design review
=============

The plan was reviewed before design work by reviewers who took no part in it
and were given only the requirements and the plan. Each finding below was
worked through a concrete failing case. A second reading of the plan added
cases C1 to C3. The first landed design was then read as at a design review,
with its netlists, benches and a clean-clone sign-off report, which added
findings L1 to L10. The part of the plan for shutdown, slewed codes and the
drawn core was read once more, which added S1 to S4, and the landed shutdown
and slew design was read as at a design review, which added T1 to T7. The
last column names the test or run that now covers each finding, or says that
nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Dump was the make-before-break partner of out, so it fed the cell
       under calibration from vdd (M1 settles near 8 uA) and cut off the
       splitter through unit 31 (+7 LSB at every code 8k).
     - serious
     - Roles are one-hot from the sequencer, dump is the NOR of the three
       roles inside steer_cell, and unit 31 has out and dump tied off.
     - tests/test_seq.tcl (one role or none per cell at every phase,
       codes 0, 127, 128, 255); cell bench figure
       ``dump_sampling_na`` (row ``dump_off_sampling``, under 1 nA); dac
       bench codes 0 to 8 (row ``dnl_fine``).
   * - R2
     - Calibrated error had no budget of its own; with the first mirror
       and cell sigmas, 60 draws leave 1% almost surely.
     - serious
     - Per-seed budget of 0.2% common offset and 0.25% random sigma.
     - Row ``cal_error`` at three corners with 20 seeds; the cell bench
       prints ``mirror_error_pct`` and ``hold_error_pct`` apart. The mirror's
       copy sigma is 0.11% or less at every corner since the fix of L1.
   * - R3
     - In a one-cell bench refline rises to vdd once the cell leaves it,
       so the PMOS half of S1 leaks; ngspice's default gmin adds false
       leakage to the hold node.
     - serious
     - A second cell holds refline in the cell and droop benches, cell 0
       samples during reset, and droop is run at gmin 1e-12 and 1e-15.
     - Row ``refline_held`` (refline within 0.1 V of its calibrated level);
       the droop bench prints ``droop_pct`` at gmin 1e-15 and
       ``droop_gmin12_pct`` at 1e-12 in every run. They do not agree within
       0.05% at the fast corner, so the row is taken at 1e-15, where the
       kit's junction leakage dominates (figures in the README).
   * - R4
     - The large mirror gate needs several microseconds after power-up,
       so the first cells calibrated to a missing reference; the bias loop
       needs a start-up.
     - serious
     - The sequencer waits after reset (24 clocks since L2); cas_bias is
       fed by a separate device on the mirror gate (on the shifted gate
       since L6).
     - Row ``startup`` (code 255 at the first valid moment after a supply
       ramp with empty hold capacitors); tests/test_seq.tcl checks the
       wait that the RTL sets; row ``sequencer_reset`` (no unknown output
       after reset).
   * - R5
     - The two codes of a coarse transition fall in different phases, so
       the spare swap adds a second unit difference.
     - minor
     - Budgeted; each code is measured in its own phase.
     - The dac post prints each transition's phases and swapped units, and
       the model follows the phase of every code. The noise bench gives the
       sampled noise from .noise (stretch row ``sampled_noise``), an
       estimate that reads above the 0.14% that the budget holds (figures in
       the datasheet).
   * - R6
     - The loop-gain formula left Ch off refline; settling at slow takes
       most of the 500 ns window.
     - minor
     - Formula corrected.
     - Row ``loop_stability`` (loop bench, Ch and all loads in place);
       the cell bench reads the cell after a full calibration at slow.
   * - R7
     - Junction leakage of S1 at 105 C sets droop; a wide S1 fails.
     - minor
     - S1's NMOS half stays narrow and shares its hold-side diffusion with
       its dummy.
     - Row ``droop`` at the fast corner; every device carries junction
       areas. The planted fault tests/faults/wide_s1.patch widens S1's NMOS
       to 4 um in the schematic and the layout, and the droop row must fail
       (1.04% in a trial run on the extracted cell).
   * - R8
     - CI time was undercounted.
     - minor
     - Budget recounted; faults aim at short benches.
     - CI prints its own time; see the README.
   * - C1
     - ``sample[p] = clk & (phase == p)`` pulses again at the rising edge
       that ends phase p, while the counter still reads p, and corrupts the
       held cell.
     - serious
     - Per-cell sample enables are registered on the falling edge and
       ANDed with clk, so no enable changes while clk is high.
     - tests/test_seq.tcl runs the testbench on the RTL and on the Yosys
       netlist with unit gate delays, counting one sample pulse per cell per
       cycle. A decode of the hazardous form is run beside it and must be
       caught. The whole-DAC bench runs the RTL without gate delays.
   * - C2
     - The dac bench used only codes whose low bits are 000 or 111, so
       swapped or misweighted splitter bits passed.
     - serious
     - Codes 1 to 6 are added to the dac bench.
     - Row ``dnl_fine`` (every step from code 0 to 8 within 0.5 LSB).
   * - C3
     - A unit current that rises during hold passed the droop row.
     - minor
     - ``droop_pct`` is the largest absolute change over the hold, with the
       signed value printed beside it.
     - Row ``droop``.
   * - L1
     - cal_error read -0.994% at slow against 1%. The reference mirror's
       copy error, which calibration can't remove, had a sigma of 0.45% at
       slow, because the pair's gate sat on the iref pin and its overdrive
       was capped near 0.1 V (gm/I 16.6/V).
     - serious
     - The pair's gate is driven by a low-Vt NMOS follower from the pin, so
       the pair runs 0.30 V over threshold at slow (gm/I 6.3/V), and each
       side is four 40/20 devices in series (3200 um2). The old 10/1
       cascodes added their own offset and are now low-Vt 40/2 devices.
     - Row ``cal_error`` (20 seeds, tt, slow, fast); the cell bench prints
       ``mirror_error_pct``, whose sigma is 0.11% or less at every corner;
       crossings table in the README.
   * - L2
     - The cell bench's first calibration after power-up read 5.3% high at
       slow, and the dac bench passed only because it released reset 2 us
       after the ramp.
     - serious
     - rst_n may be released right after the first rising clock edge. The
       wait is 24 clocks, set by the slowest corner and crossing, and cell 0
       samples from reset through the wait.
     - Row ``first_cal`` (cells 0 and 16 after the earliest release, 20
       seeds, tt, slow, fast); row ``startup`` with the dac bench releasing
       rst_n at 2.2 us.
   * - L3
     - Widening the pair at L = 20 um barely lowers its spread, because the
       simulated pfet_01v8 models stop at L = 20.2 um; nine times the area
       would be needed at the same gm/I, with a start-up well over 100 us.
     - serious
     - Overdrive is the main lever; the length comes from series stacks. The
       start-up at slow is 16.4 us from the start of the supply ramp.
     - Rows ``cal_error``, ``first_cal`` and ``startup``.
   * - L4
     - One whole-DAC run took more CPU time than its 8-minute budget.
     - minor
     - Only the measured vectors are saved, and trtol is set back to 7
       (ngspice lowers it to 1 in any deck with XSPICE devices). reltol
       1e-5 moves dnl_coarse_lsb by 0.0004 LSB.
     - CPU times recorded in the README. The model bench runs the whole DAC
       only in its three nominal runs, the seeded runs take the block spreads
       alone, and the model fault aims at row ``model_dnl``, judged at tt
       only.
   * - L5
     - The power row reads the analog supply only; the sequencer runs in
       d_cosim without a supply.
     - minor
     - The flow's power estimate of the routed sequencer is added to the
       power figure in the README and the datasheet.
     - The flow bench prints ``power_uw`` and ``area_um2``.
   * - L6
     - A follower whose tail is mirrored from the reference can't start,
       since the all-off state is stable.
     - serious
     - The follower's tail is a 20 kOhm res_high_po to vss, and the device
       that feeds cas_bias sits on the shifted gate.
     - Rows ``startup`` and ``first_cal`` from an empty start at every
       corner.
   * - L7
     - With a level shift, the iref pin becomes the loop's dominant pole and
       its capacitance is off chip; the phase margin fell to 18 degrees with
       a 0.5 pF source.
     - serious
     - 11 pF of MIM on iref.
     - Row ``iref_loop_stability`` (worst of 0, 2 and 10 pF of source
       capacitance, every corner) and the crossings table.
   * - L8
     - Straps through every cell would hang an edge dummy's hold capacitor
       on refline, and LVS drops the switch dummies as shorted devices, so a
       missing dummy would pass.
     - minor
     - The end dummies' switches are tied to vss, so no dummy hold capacitor
       reaches refline, although the refline strap still runs through them
       as a wire. Wiring outside the array keeps estimated loads.
     - Rows ``array_cal_error`` and ``array_injection`` on the extracted
       array (a missing NMOS dummy moves the held error by 0.6 to 1.1%);
       planted fault ``hold_cap_open``, caught by LVS.
   * - L9
     - The wait counter was 4 bits wide whatever the wait, and the testbench
       carried its own copy of 16.
     - minor
     - WAIT_CLOCKS is a module parameter and sets the counter's width. The
       tests and the dac stimulus read it from the RTL.
     - tests/test_seq.tcl, which also checks the cell bench's copy.
   * - L10
     - The model takes the splitter's measured weights, so model_agree can't
       see a splitter slip, and the transistors' coarse DNL is too small for
       model_agree to say much.
     - minor
     - A row on the model's own all-code DNL and a comparison with seeded
       transistor runs.
     - Row ``model_dnl`` at tt with the planted fault ``split_b0_wide``;
       ``make model-compare`` sets the model's draws beside the seeded dac runs
       at every coarse transition (table in the datasheet).
   * - S1
     - Shutdown left iref with no DC path, so an ideal bench sink drove the
       pin far below vss through junction breakdown, the shutdown current
       read the sink's 2 uA, and a wake-up had to recharge 13 pF from there.
     - serious
     - An iref clamp, an nfet 1/8 to vss, holds the pin at vss while en is
       low, and its leakage with en high is under 0.02% of I_REF at fast.
       The shutdown bench draws I_REF through a kit nfet mirror, which can't
       pull the pin below vss.
     - Rows ``shutdown_supply``, ``shutdown_supply_fast`` and
       ``shutdown_iout``, with I_REF present and absent, and row
       ``startup_en`` (shutdown bench, whole DAC); the bench prints
       ``iref_pin_min_v``. Row ``first_cal_en`` (cell wake-up bench, with
       the fixture's ideal sink on the clamped pin).
   * - S2
     - Soft start ramped before the output was valid, so the empty spare and
       unit 31 gave 8-LSB jumps in the first cycle.
     - serious
     - The output code is held at 0 until the output is valid, WAIT_CLOCKS +
       33 periods after the last edge with rst_n or en low.
     - The sequencer bench's soft-start check (no unit on iout, bits 0 and
       no model current before the valid moment, in every slewed mode after
       reset and after wake-up), with the bad sequencer
       ``seq_soft_start_early.patch`` in tests/test_sequencer.tcl.
   * - S3
     - At ff, 1.98 V and -40 C, a crossing that the crossings run left out,
       the held error read +0.27% with nominal devices against the 0.2%
       common offset that the budget holds for injection and droop. Most of
       it was the cell's output impedance, not injection, because M1 had 0.167 V of
       Vds there and sat at the edge of its linear region.
     - serious
     - The cascode M2 is 4/1, which lifts M1's drain and raises the
       cascode's gain. ``make crossings`` runs all eight crossings of
       process, supply and temperature.
     - ``make crossings`` (mean hold error of 20 seeds within 0.2% and
       cal_error within 0.5% on every seed at each crossing; table in the
       README); tests/test_crossings.tcl checks its reduction.
   * - S4
     - A transistor ramp through all 256 codes at three corners inside CI
       adds 41 to 46 CPU minutes and breaks the 150-minute budget.
     - minor
     - The ramp (benches/ramp.spice at slew 1, nominal devices) is a make
       target run outside CI, and its figures are recorded. CI keeps the
       model's all-code DNL and its agreement with the transistors.
     - ``make ramp`` at tt, slow and fast (figures in the README); rows
       ``model_dnl`` and ``model_agree`` in CI, and the CI time printed by
       every run.
   * - T1
     - With en high and no I_REF, the analog supply exceeded its value in
       operation at slow (20.3 against 16.0 uA) and at ss, 1.62 V, 105 C
       (28.2 against 21.6 uA), because the tail detector waited for the
       pair's gate to rise, which is slow where the gate moves little.
     - serious
     - The follower's tail is a 1:10 copy of a sense of the pair's current,
       so it falls with the pair current once the pin rises. A pfet on the
       pin feeds it while the pin is low, which starts the reference. An
       80/20 pfet capacitor on iref restores the loop's phase margin.
     - Row ``noiref_supply`` at three corners; the shutdown bench at all
       eight crossings in ``make crossings`` (table in the README); row
       ``iref_loop_stability``.
   * - T2
     - When en fell from operation, the supply fell as 1/t, 1.0 uA 2 us
       later and 0.17 uA 10 us later, because cas_bias's pfet mirror gate
       rose in weak inversion on its own diode and sixteen copies followed
       it.
     - minor
     - A 0.42/1 pfet pulls that gate to vdd while en is low.
     - Shutdown bench figure ``stop_time_us`` (en falls one period after the
       valid moment), at three corners in CI and at the eight crossings.
   * - T3
     - The tail detector had not been run with mismatch. A trip with I_REF
       present would stop the reference and lose the units calibrated
       meanwhile.
     - serious
     - The detector latch is gone with T1. The tail follows the pair
       current continuously, so no state can open it while I_REF flows.
     - Row ``reference_running`` (lowest iref pin voltage after the start-up
       wait, at least 0.5 V, 20 seeds at three corners, sharing the cell
       bench's runs); the same figure over 20 seeds at the eight crossings
       in ``make crossings``.
   * - T5
     - CI took 155 CPU minutes against 150, with the test scripts run one
       after another for 13 minutes of wall time, and a cell run was
       reported at 32 s against 20 s before the shutdown devices.
     - serious
     - The test scripts, and the sequencer bench tests within them, run side
       by side. A cell run was timed at 17 to 21 CPU seconds of ngspice with
       the old detector and with the new tail alike, nominal and seeded, alone
       and beside eight other runs, so the 32 s was not reproduced. The drawn
       mirror's big devices have one or two fingers, because each extracted
       finger is an instance that every bench pays for, and sign-off runs at
       most four simulations at once, because whole-DAC runs side by side
       slow each other through memory. Sign-off now runs at most two at
       once, the whole-DAC and shutdown benches drive clk with a PWL that
       sets fewer breakpoints, the cell, cell_wake and droop benches cap the
       step at 5 ns, the fault split_b0_wide reruns model_dnl on a model-only
       bench, and the sequencer's testbench is built without loop unrolling.
     - ``.ci/run`` timed with ``/usr/bin/time -v`` on a clean clone: 153 CPU
       minutes and 42.6 minutes wall, 202.9 CPU minutes and 57.6 minutes
       wall with the drawn splitter and steering row, and 142.7 CPU minutes
       and 72.9 minutes wall with the extracted core, sign-off on two cores,
       the PWL clock, the 5 ns step cap, the model-only bench for model_dnl
       and the sequencer's lighter Verilator builds; the CPU table in the
       README.
   * - T4
     - The steering drivers' rail is switched by the shutdown header and
       decoupled by 1 pF, and nothing showed how far it moves when a select
       switches, though it sets the on-switches' gate drive and so each top
       node's level.
     - minor
     - The steering row's own bench steps 30 units from dump to iout
       together and back and prints the rail's largest excursion:
       187 mV at slow, 259 mV at tt and 338 mV at fast on the extracted row.
       On a phase edge fewer cells switch. Unit 30's cascode keeps at
       least 294 mV of Vds above Vdsat on iout at the lowest output level
       (row steer_cascode, at least 100 mV), so a dip of that size leaves
       it saturated. Extraction gives capacitance only, so the rail's
       200 Ohm of metal 2 to the far end is not in the figure.
     - Stretch row ``steer_rail_step`` of signoff/steer_row.toml at three
       corners in CI; the datasheet states it.
   * - T6
     - Nothing measured the output's ripple at a constant code, though the
       droop beats with the 33-clock refresh and every clock edge carries
       the spare swap's glitch, and a buck regulator's error loop passes a
       30.3 kHz line to its output.
     - minor
     - benches/ripple.spice holds codes 128 and 255 for two calibration
       cycles each, a full cycle after each code change, and
       benches/ripple.tcl prints the late-read and clock-average peak to
       peak, the lines at 30.3 kHz, 60.6 kHz and 1 MHz and the glitch area
       of an edge (tested by tests/test_ripple.tcl). The model prints the
       late-read peak to peak and the 30.3 and 60.6 kHz lines in CI.
     - ``make ripple`` at tt, slow and fast, nominal and two seeds, after
       the change of order, and nominal before it (tables in the README
       and the datasheet); stretch rows ``model_ripple_128`` and
       ``model_ripple_255`` in CI.
   * - T7
     - Calibrating the cells 0, 1, 2 ... in turn makes the on-units' summed
       droop and the spare's swap follow the cycle at middle codes, a line
       of about 0.17 LSB at 30.3 kHz at code 128 at fast.
     - serious
     - The sequencer takes the units in bit-reversed order of the phase
       (0, 16, 8, 24, 4 ...), the spare last, and the sequencer bench, the
       model, the whole-DAC decks, the dac bench's report and the planted
       fault spare_late follow it.
     - The ripple target before and after the change, nominal devices,
       every block extracted: at code 128 the 30.3 kHz line fell from
       0.249 to 0.014 LSB at fast and from 0.105 to 0.013 LSB at tt, and
       the late read's peak to peak from 0.177 to 0.016 LSB at fast
       (tables in the README); the
       sequencer bench checks the cell on refline in every phase against
       the bit-reversed order, and tests/test_seq.tcl times the samples of
       cells 16 and 1 in phases 1 and 16 in the co-simulation.
