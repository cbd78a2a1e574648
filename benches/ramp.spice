* laocalidac ramp bench: soft start through every code from 0 to 255 at slew 1

.include ../spice/laocalidac.spice
.option reltol=1e-4 method=gear klu

* Start-up wait of laocalidac_seq, in clocks
* It must equal WAIT_CLOCKS in rtl/laocalidac_seq.sv. The deck also finds the
* valid edge from the first full cycle and stops if the two disagree.
.param wait_clocks=24
.param valid_edge={2u + (wait_clocks + 33) * 1u}
.csparam vdd_level={vdd}
.csparam valid_edge={valid_edge}
.csparam run_end={valid_edge + 256u + 0.1u}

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

* Enabled, slew 1, code 255 from the supply ramp on
* The output code is held at 0 until the valid edge and then steps once a clock.
vhigh high_drive 0 pwl(0 0 2u {vdd})
ren high_drive en 1k
cen en 0 20f
rslew1 slew1 0 1k
cslew1 slew1 0 20f
rslew0 high_drive slew0 1k
cslew0 slew0 0 20f
rcode high_drive code 1k
ccode code 0 160f

* DAC
xdac vdd 0 iref iout clk rst_n en slew1 slew0 code code code code code code code code laocalidac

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

save i(vload_meter) i(vref_meter) v(xdac.sample16) v(xdac.b2) v(xdac.b1) v(xdac.b0)
tran 1n $&run_end 0 100n

* Check the valid edge against the first full cycle
let upper_level = 0.7 * vdd_level
meas tran t_sample16 when v(xdac.sample16)=$&upper_level rise=1
let valid_found = t_sample16 - 1u + 33u
if abs(valid_found - valid_edge) > 0.1u
  echo "ramp: valid edge at $&valid_found s, the deck expects $&valid_edge s"
  quit 1
end
meas tran iref_avg avg i(vref_meter) from=$&valid_edge to=$&run_end
echo "# ramp at slew 1, iref $&iref_avg A" > ramp_points.txt

* Read each code at the end of its clock period
* Code k is shown from k clocks after the valid edge; its splitter bits are
* read back, so a step out of place stops the run.
let code = 0
let bit_errors = 0
while code < 256
  let t_edge = valid_edge + code * 1u
  let t_from = t_edge + 0.7u
  let t_to = t_edge + 0.95u
  meas tran sunk avg i(vload_meter) from=$&t_from to=$&t_to
  let t_bits = t_edge + 0.5u
  meas tran level2 find v(xdac.b2) at=$&t_bits
  meas tran level1 find v(xdac.b1) at=$&t_bits
  meas tran level0 find v(xdac.b0) at=$&t_bits
  let bits = 4 * (level2 gt 0.5 * vdd_level) + 2 * (level1 gt 0.5 * vdd_level) + (level0 gt 0.5 * vdd_level)
  if bits ne code - 8 * floor(code / 8)
    let bit_errors = bit_errors + 1
  end
  echo "$&code $&sunk" >> ramp_points.txt
  let code = code + 1
end
print bit_errors
if bit_errors > 0
  echo "ramp: $&bit_errors codes showed the wrong splitter bits"
  quit 1
end
.endc
.end
