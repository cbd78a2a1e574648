* laocalidac ripple bench: output ripple at constant codes 128 and 255, slew 0

.include ../spice/laocalidac.spice
.option reltol=1e-4 method=gear klu

* Start-up wait of laocalidac_seq, in clocks
* It must equal WAIT_CLOCKS in rtl/laocalidac_seq.sv. The deck also finds the
* valid edge from the first full cycle and stops if the two disagree.
.param wait_clocks=24
.param valid_edge={2u + (wait_clocks + 33) * 1u}

* Two calibration cycles at code 128, then code 255
* Each window starts a full cycle after its code, so that every unit on the
* output has calibrated again from its held level. The first cycle after the
* valid edge still carries the settling of the first calibrations.
.param window_span=66u
.param first_start={valid_edge + 33u}
.param change_edge={first_start + window_span}
.param second_start={change_edge + 33u}
.csparam vdd_level={vdd}
.csparam valid_edge={valid_edge}
.csparam first_start={first_start}
.csparam window_span={window_span}
.csparam second_start={second_start}
.csparam run_end={second_start + window_span + 0.1u}

* Supply ramp with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
iref_source iref_ext 0 pwl(0 0 2u 2u)
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reset at its earliest release, as in the dac bench
vreset reset_drive 0 pwl(0 0 2.2u 0 2.201u {vdd})
rreset reset_drive rst_n 1k
creset rst_n 0 20f

* Clock, 1 MHz, first rising edge at 2 us
vclock clock_drive 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)
rclock clock_drive clk 1k
cclock clk 0 20f

* Enabled, slew 0, code 128 and then 255
* The low code bits rise while clk is low before the change edge, which takes them.
vhigh high_drive 0 pwl(0 0 2u {vdd})
ren high_drive en 1k
cen en 0 20f
rslew1 slew1 0 1k
cslew1 slew1 0 20f
rslew0 slew0 0 1k
cslew0 slew0 0 20f
rcode7 high_drive code7 1k
ccode7 code7 0 20f
vlow low_drive 0 pwl(0 0 {change_edge - 0.4u} 0 {change_edge - 0.399u} {vdd})
rcode low_drive code 1k
ccode code 0 140f

* DAC
xdac vdd 0 iref iout clk rst_n en slew1 slew0 code7 code code code code code code code laocalidac

* Load: res_high_po 10 kOhm to vdd with 2 pF, as in the dac bench
vload_meter vdd load_top 0
xrload load_top iout 0 sky130_fd_pr__res_high_po_0p35 l=9.08
xcload iout 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1

* Copy the compiled sequencer into the run folder, where d_cosim opens it
shell cp $ROOT/build/rtl/laocalidac_seq.vvp laocalidac_seq.vvp

* Restore the usual truncation factor, as in the dac bench
set xtrtol=7

save i(vload_meter) i(vref_meter) v(xdac.sample0)
tran 1n $&run_end 0 100n

* Check the valid edge against the first full cycle
* Cell 0 samples through the wait and phase 0, whatever the order of the
* phases after it, and its sample first falls half a period into phase 0.
let upper_level = 0.7 * vdd_level
meas tran t_sample0 when v(xdac.sample0)=$&upper_level fall=1 from=3u
let valid_found = t_sample0 - 0.5u + 33u
if abs(valid_found - valid_edge) > 0.1u
  echo "ripple: valid edge at $&valid_found s, the deck expects $&valid_edge s"
  quit 1
end
meas tran iref_avg avg i(vref_meter) from=$&valid_edge to=$&run_end

* Write both windows at a 2 ns step
* linearize takes its grid from the lin-* vectors of the plot it reads.
echo "# ripple windows, load current at a 2 ns step" > ripple_windows.txt
echo "iref_a $&iref_avg" >> ripple_windows.txt
echo "period_s 1e-06" >> ripple_windows.txt
set appendwrite
set wr_singlescale
set numdgt=12
let lin-tstep = 2n

let lin-tstart = first_start
let lin-tstop = first_start + window_span
linearize vload_meter#branch
echo "window 128 $&first_start" >> ripple_windows.txt
wrdata ripple_windows.txt vload_meter#branch

setplot tran1
let lin-tstart = second_start
let lin-tstop = second_start + window_span
linearize vload_meter#branch
echo "window 255 $&second_start" >> ripple_windows.txt
wrdata ripple_windows.txt vload_meter#branch
.endc
.end
