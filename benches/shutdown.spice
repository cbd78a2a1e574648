* laocalidac shutdown bench: supply current with en low and high, I_REF present and absent, then wake-up

.include ../spice/laocalidac.spice
.option reltol=1e-4 method=gear klu
.csparam vdd_level={vdd}

* Start-up wait of laocalidac_seq, in clocks
* It must equal WAIT_CLOCKS in rtl/laocalidac_seq.sv, which tests/test_bench_wait.tcl checks.
.param wait_clocks=24
.param tr=1n

* Schedule, in us
* en is released 0.2 us after a rising clk edge at which it was low, the
* earliest release that the synchroniser allows. The output is valid
* wait_clocks + 33 periods after that edge.
.param t_sink_off=8u
.param t_enable=12.2u
.param t_disable=22.1u
.param t_sink_on=22.3u
.param t_wake_edge=23u
.param t_wake={t_wake_edge + 0.2u}
.param t_valid={t_wake_edge + (wait_clocks + 33) * 1u}
.param t_stop={t_valid + 1u}
.csparam valid_edge={t_valid}
.csparam stop_edge={t_stop}
.csparam run_end={t_stop + 7u}

* Supply ramp
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1

* Reference sink with a floor: a kit mirror that can't pull the pin below vss
* Its input is fed from 0 to 2 us with the supply, cut at t_sink_off and fed again at t_sink_on.
isink_feed 0 sink_gate pwl(0 0 2u 2u {t_sink_off} 2u {t_sink_off + 0.1u} 0
+ {t_sink_on} 0 {t_sink_on + 0.1u} 2u)
xsink_in sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsink_source iref_ext sink_drain 1k
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reset released right after the first rising clock edge, as in the dac bench
vreset reset_drive 0 pwl(0 0 2.2u 0 2.201u {vdd})
rreset reset_drive rst_n 1k
creset rst_n 0 20f

* Clock, 1 MHz, first rising edge at 2 us, running throughout
* The sequencer's input bridge reads clk only at time points, so clk ramps
* slowly and passes vdd/2 just before a PWL corner at each edge time, where a
* time point always falls. The other corners sit 2.1 ns after each edge, at the
* end of the sequencer's output ramps (bridge delays of 0.1 and 1 ns, then 1 ns),
* because every breakpoint costs about a dozen short steps and a 1 ns pulse adds
* four of them a period.
vclock clk 0 pwl(0 0 497.9n {vdd/2+0.001} 500n {vdd} 997.9n {vdd/2-0.001} 1u 0) td=1.5021u r=0

* Enable: low through the ramp and the shutdown windows, high without I_REF, low again, then the wake-up
* and a shutdown from operation one period after the valid moment
ven en_drive 0 pwl(0 0 {t_enable} 0 {t_enable + tr} {vdd} {t_disable} {vdd} {t_disable + tr} 0
+ {t_wake} 0 {t_wake + tr} {vdd} {t_stop} {vdd} {t_stop + tr} 0)
ren en_drive en 1k
cen en 0 20f

* Code 255 from the ramp on, slew 0
vcode code_drive 0 pwl(0 0 2u {vdd})
rcode7 code_drive code7 1k
rcode6 code_drive code6 1k
rcode5 code_drive code5 1k
rcode4 code_drive code4 1k
rcode3 code_drive code3 1k
rcode2 code_drive code2 1k
rcode1 code_drive code1 1k
rcode0 code_drive code0 1k
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
rslew1 0 slew1 1k
rslew0 0 slew0 1k
cslew1 slew1 0 20f
cslew0 slew0 0 20f

* DAC
xdac vdd 0 iref iout clk rst_n en slew1 slew0 code7 code6 code5 code4 code3 code2 code1 code0 laocalidac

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

* Keep only what the measures read
save i(vsupply) i(vload_meter) i(vref_meter) v(iref)

tran 1n $&run_end 0 100n

* Analog supply: current from vdd into the DAC, the load's share taken out
let analog_supply = -i(vsupply) - i(vload_meter)

* Shutdown with I_REF present, then absent
meas tran off_ref_supply avg analog_supply from=6u to=8u
meas tran off_noref_supply avg analog_supply from=10u to=12u
meas tran off_ref_iout avg i(vload_meter) from=6u to=8u
meas tran off_noref_iout avg i(vload_meter) from=10u to=12u
meas tran pin_min_first min v(iref) from=2u to=12.2u
meas tran pin_min_second min v(iref) from=22.2u to=23.2u

* en high without I_REF
meas tran noiref_supply avg analog_supply from=20u to=22u

* First valid moment after the wake-up, code 255
let t_from = valid_edge + 0.7u
let t_to = valid_edge + 0.95u
let t_end = valid_edge + 1u
meas tran sunk avg i(vload_meter) from=$&t_from to=$&t_to
meas tran iref_wake avg i(vref_meter) from=$&valid_edge to=$&t_end
meas tran op_supply avg analog_supply from=$&valid_edge to=$&t_end

* Shutdown from operation: time until the supply comes within 0.1 uA of its level in shutdown from power-up
let off_threshold = off_ref_supply + 0.1u
meas tran off_edge when analog_supply=$&off_threshold fall=last from=$&stop_edge to=$&run_end

let off_supply_ua = 1e6 * off_ref_supply
let off_supply_noiref_ua = 1e6 * off_noref_supply
if off_noref_supply > off_ref_supply
  let off_supply_ua = 1e6 * off_noref_supply
end
let off_iout_ua = 1e6 * abs(off_ref_iout)
if abs(off_noref_iout) > abs(off_ref_iout)
  let off_iout_ua = 1e6 * abs(off_noref_iout)
end
let off_supply_ref_ua = 1e6 * off_ref_supply
let iref_pin_min_v = pin_min_first
if pin_min_second < pin_min_first
  let iref_pin_min_v = pin_min_second
end
let noiref_supply_ua = 1e6 * noiref_supply
let op_supply_ua = 1e6 * op_supply
let noiref_excess_ua = noiref_supply_ua - op_supply_ua
let startup_en_error_pct = 100 * (sunk / (31.875 * iref_wake) - 1)
let iref_wake_ua = 1e6 * iref_wake
let stop_time_us = 1e6 * (off_edge - stop_edge)
print off_supply_ua off_supply_ref_ua off_supply_noiref_ua off_iout_ua iref_pin_min_v
print noiref_supply_ua op_supply_ua noiref_excess_ua
print startup_en_error_pct iref_wake_ua stop_time_us
.endc
.end
