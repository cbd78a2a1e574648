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
L = 20 um. The pair was doubled to 2000 um2. Wider cascodes were tried and
changed nothing. See the pending list for the figure that remains.

The larger pair doubles the mirror's gate capacitance, so the reference
settles more slowly after power-up. In the cell bench at slow, a cell
calibrated 16 us after the start of the supply ramp came out 5.3% high
(first_cal_error_pct), while the second calibration at 20 us was within
0.08%. The whole-DAC bench releases reset at 4 us, so cell 0 first calibrates
at 20 us. The README asks you to hold rst_n low for at least 4 us after the
supply ramp, and a longer start-up wait is on the pending list.

Whole-DAC measurement read the wrong edges
------------------------------------------

The first whole-DAC readings took the start of phase 1 from the first time
sample1 crossed vdd/2. While the sequencer's outputs were unknown, the bridges
drove them to exactly vdd/2, so the crossing came at the first clock edge. The
deck now uses 0.7 vdd. The settling window also started 2 ps after the 127 to
128 edge, because the time index was rounded down, and the measurement
refused it. The window now starts one sample earlier.

