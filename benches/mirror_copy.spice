* laocalidac reference mirror copy bench: refline current against the current out of iref

* Run length and reading window
* The pair's gate settles by about 28 us at slow, so the last 4 us of a 40 us run are read.
.csparam run_end=40u
.csparam t_from=36u

* Supply ramp, with en rising alongside
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
ven en_drive 0 pwl(0 0 2u {vdd})
ren en_drive en 1k
cen en 0 20f

* Reference sink with a floor: a kit mirror that can't pull the pin below vss
isink_feed 0 sink_gate pwl(0 0 2u 2u)
xsink_in sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_out sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rsink_source iref_ext sink_drain 1k
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Refline held at the level that a sampling cell gives it
vrefline refline 0 0.8

* Cascode bias: the vcasp branch of cas_bias, fed from the mirror's bias port
xmnref bias bias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncasp vcasp bias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.7 L=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Mirror, with the follower's gate on the pin
xmirror vdd 0 iref iref refline bias vcasp en ref_mirror

.control
set num_threads=1
save i(vrefline) i(vref_meter)
tran 10n $&run_end 0 100n

* Average both currents once the pair's gate has settled
meas tran iout_avg avg i(vrefline) from=$&t_from to=$&run_end
meas tran iref_avg avg i(vref_meter) from=$&t_from to=$&run_end
let copy_error_pct = 100 * (iout_avg / iref_avg - 1)
print copy_error_pct
.endc
.end
