* laocalidac droop bench: one unit held for a whole 33-phase cycle

.include cell_fixture.spice
.option reltol=1e-4 method=gear

* Supply ramp, with the reference current from time 0
vsupply supply 0 pwl(0 0 2u {vdd})
iref_source iref_ext 0 pwl(0 0 2u 2u)
vref_a_meter refline_a refline 0
ren vdd en 1k

* Holder cell samples through the start-up wait, then in every phase but the test cell's
vsample_b_wait sample_b_drive sample_b_train pwl(0 0 2u {vdd} 15.5u {vdd} 15.501u 0
+ 16u 0 16.001u {vdd} 16.5u {vdd} 16.501u 0 17u 0 17.001u {vdd} 17.5u {vdd} 17.501u 0
+ 18u 0 18.001u {vdd} 18.5u {vdd} 18.501u 0 19u 0 19.001u {vdd} 19.5u {vdd} 19.501u 0)
vsample_b_train sample_b_train 0 pulse(0 {vdd} 21u 1n 1n 499n 1u)
vsel_ref_b sel_ref_b_drive 0 pwl(0 0 2u {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd})
vsel_out_b sel_out_b_drive 0 pwl(0 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)

* Test cell calibrates once, then stays on the output
vsample_a sample_a_drive 0 pwl(0 0 20u 0 20.001u {vdd} 20.5u {vdd} 20.501u 0)
vsel_ref_a sel_ref_a_drive 0 pwl(0 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
vsel_out_a sel_out_a_drive 0 pwl(0 0 21u 0 21.001u {vdd})

.control
set num_threads=1

* Run at two gmin values, since gmin adds false leakage on the hold node
foreach gmin_value 1e-12 1e-15
  option gmin=$gmin_value

  * Cap the time step at 5 ns
  * Without a maximum step ngspice holds every step to tstep, 1 ns.
  tran 1n 54.2u 0 5n

  * Compare 0.1 us windows, one a phase, with the first after the switch to the output
  meas tran unit_start avg i(vout_a_meter) from=21.2u to=21.3u
  let worst = 0
  let worst_signed = 0
  let window = 0
  while window < 32
    let t_from = 21.9u + window * 1u
    let t_to = t_from + 0.1u
    meas tran unit_window avg i(vout_a_meter) from=$&t_from to=$&t_to
    let change = 100 * (unit_window / unit_start - 1)
    if abs(change) > worst
      let worst = abs(change)
      let worst_signed = change
    end
    let window = window + 1
  end
  set worst_$gmin_value = "$&worst"
  set signed_$gmin_value = "$&worst_signed"
end

echo "droop_pct = $worst_1e-15"
echo "droop_signed_pct = $signed_1e-15"
echo "droop_gmin12_pct = $worst_1e-12"
.endc
.end
