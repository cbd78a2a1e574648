* laocalidac bias levels bench: cas_bias against the headroom of one unit

.include ../build/xschem/cas_bias.spice

* Supply ramp with en high, and the bias copy from the reference mirror
vsupply vdd 0 pwl(0 0 2u {vdd})
ibias vdd bias pwl(0 0 2u 0.25u)
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias

* Gate loads of the unit cascodes and the splitter
cload_vcasn vcasn 0 0.8p
cload_vsplit vsplit 0 40f

* One unit calibrating on 2 uA, the memory gate on the top node as while it samples
* The source gives way as top nears vdd, because top has no other path while vcasn is still low at start-up.
bunit vdd top i = 2u * tanh(max(v(vdd, top), 0) / 0.05)
xmemory mid top 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode top vcasn mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(mid) @m.xmemory.msky130_fd_pr__nfet_01v8[vdsat]

* Read the levels after pmir has come up, which takes about 12 us at slow
tran 10n 30u
let vdsat = @m.xmemory.msky130_fd_pr__nfet_01v8[vdsat]
meas tran memory_vds avg v(mid) from=25u to=30u
meas tran memory_vdsat avg vdsat from=25u to=30u

* Print the memory device's Vds less its Vdsat
let headroom = 1000 * (memory_vds - memory_vdsat)
echo "headroom_mv = $&headroom"
.endc
.end
