* laocalidac whole-DAC bench: power-up, one calibration cycle, then the code sequence

.include ../spice/laocalidac.spice
.include dac_stimulus.spice
.option reltol=1e-4 method=gear klu
.csparam vdd_level={vdd}
.csparam first_edge={code_first_edge}
.csparam points={code_points}
.csparam run_end={code_first_edge + code_points * 1e-6}

* Supply ramp with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
iref_source iref_ext 0 pwl(0 0 2u 2u)
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reset at its earliest release
* The co-simulated sequencer sees no falling edge of rst_n at time 0, so rst_n
* is held low over the first rising clock edge, which resets it, and released right after.
vreset reset_drive 0 pwl(0 0 2.2u 0 2.201u {vdd})
rreset reset_drive rst_n 1k
creset rst_n 0 20f

* Clock, 1 MHz, first rising edge at 2 us
* The sequencer's input bridge reads clk only at time points, so clk ramps
* slowly and passes vdd/2 just before a PWL corner at each edge time, where a
* time point always falls. The other corners sit 2.1 ns after each edge, at the
* end of the sequencer's output ramps (bridge delays of 0.1 and 1 ns, then 1 ns),
* because every breakpoint costs about a dozen short steps and a 1 ns pulse adds
* four of them a period.
vclock clk 0 pwl(0 0 497.9n {vdd/2+0.001} 500n {vdd} 997.9n {vdd/2-0.001} 1u 0) td=1.5021u r=0

* DAC
xdac vdd 0 iref iout clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0 laocalidac

* Load: res_high_po 10 kOhm to vdd with 2 pF
* l=9.08 gives 10.0 kOhm and 31.5 um square gives 2.0 pF at tt, both checked in a DC and an AC run.
vload_meter vdd load_top 0
xrload load_top iout 0 sky130_fd_pr__res_high_po_0p35 l=9.08
xcload iout 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1

.control
set num_threads=1

* Copy the compiled sequencer into the run folder, where d_cosim opens it
shell cp $ROOT/build/rtl/laocalidac_seq.vvp laocalidac_seq.vvp

* Restore the usual truncation factor
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, which
* nearly doubles the time points. At tt the coarse DNL is within 0.001 LSB of a
* reltol 1e-5 run at trtol 1.
set xtrtol=7

* Keep only what the measures read
save i(vload_meter) i(vsupply) i(vref_meter) v(xdac.sample16)
save v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

tran 1n $&run_end 0 100n
let t_stop = run_end * 1

let upper_level = 0.7 * vdd_level

* Phase 0 of the first full cycle starts one period before cell 16, the cell of phase 1, first samples
meas tran t_sample16 when v(xdac.sample16)=$&upper_level rise=1
let t_phase0 = t_sample16 - 1u
meas tran iref_avg avg i(vref_meter) from=$&first_edge to=$&t_stop
echo "iref_a $&iref_avg" > dac_points.txt
echo "period_s 1e-06" >> dac_points.txt
echo "t_phase0_s $&t_phase0" >> dac_points.txt

* Read each code at the end of its clock period, and the code itself from the pins
let point = 0
while point < points
  let t_edge = first_edge + point * 1u
  let t_from = t_edge + 0.7u
  let t_to = t_edge + 0.95u
  let t_code = t_edge - 0.1u
  meas tran sunk avg i(vload_meter) from=$&t_from to=$&t_to
  let code = 0
  let bit = 0
  while bit < 8
    meas tran level find v(code$&bit) at=$&t_code
    if level > 0.5 * vdd_level
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  if point = 0
    echo "startup $&t_edge $&code $&sunk" >> dac_points.txt
  else
    echo "point $&t_edge $&code $&sunk" >> dac_points.txt
  end
  let point = point + 1
end

* Power at the last code, 255, load included
let t_last = t_stop - 1u
meas tran supply_current avg i(vsupply) from=$&t_last to=$&t_stop
let power_uw = -1e6 * supply_current * vdd_level
print power_uw

* Keep the output current around the 127 to 128 step for the settling measure
let settle_edge = first_edge + 39 * 1u
echo "settle_edge_s $&settle_edge" >> dac_points.txt
let first_index = floor(mean(time lt settle_edge) * length(time)) - 1
let last_index = floor(mean(time lt settle_edge + 1u) * length(time))
let settle_time = time[first_index, last_index]
let settle_current = i(vload_meter)[first_index, last_index]
setplot new
let t = tran1.settle_time
let current = tran1.settle_current
setscale t
wrdata dac_settle.txt current
.endc
.end
