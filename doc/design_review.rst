Design review
=============

The plan was reviewed before design work by reviewers who took no part in it
and were given only the requirements and the plan. Each finding below was
worked through a concrete failing case. A second reading of the plan added
cases C1 to C3. The last column names the test or run that now covers each
finding, or says that nothing covers it yet.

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
       copy sigma is near 0.3%, twice its budget, because the iref pin's
       headroom at slow caps the pair's overdrive. The row is met with
       little margin at slow, and the miss of the budget is on the pending
       list.
   * - R3
     - In a one-cell bench refline rises to vdd once the cell leaves it,
       so the PMOS half of S1 leaks; ngspice's default gmin adds false
       leakage to the hold node.
     - serious
     - A second cell holds refline in the cell and droop benches, cell 0
       samples during reset, and droop is run at gmin 1e-12 and 1e-15.
     - Row ``refline_held`` (refline within 0.1 V of its calibrated level);
       the droop bench prints ``droop_pct`` at gmin 1e-15 and
       ``droop_gmin12_pct`` at 1e-12 in every run. They read 0.21% and 0.10%
       at the fast corner, so they do not agree within 0.05%, and the row
       is taken at 1e-15. This stays on the pending list.
   * - R4
     - The large mirror gate needs several microseconds after power-up,
       so the first cells calibrated to a missing reference; the bias loop
       needs a start-up.
     - serious
     - The sequencer waits 16 clocks after reset; cas_bias is fed by a
       separate uncascoded device on the mirror gate.
     - Row ``startup`` (code 255 at the first valid moment after a supply
       ramp with empty hold capacitors); tests/test_seq.tcl checks the
       16-clock wait; row ``sequencer_reset`` (no unknown output after
       reset).
   * - R5
     - The two codes of a coarse transition fall in different phases, so
       the spare swap adds a second unit difference.
     - minor
     - Budgeted; each code is measured in its own phase.
     - The dac post prints each transition's phases and swapped units.
       The .noise estimate of sampled noise is not run yet (milestone 3).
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
       areas. The planted fault tests/faults/wide_s1.patch draws S1's NMOS
       4 um wide, and the droop row must fail (0.66% in a trial run).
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
