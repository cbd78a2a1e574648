* Cell fixture: reference, bias, the cell under test and a second cell on refline

* Supply and reference current sources come from the deck
rsupply supply vdd 1

* Reference current drawn from the iref pin by a real source
rref_source iref_ext 0 100meg
cref_source iref_ext 0 2p
vref_meter iref iref_ext 0

* Reference mirror and bias, the follower's gate joined to the pin as at the top level
* The deck drives en.
xmirror vdd 0 iref iref refline_mirror bias vcasp en ref_mirror
vmirror_meter refline_mirror refline 0
xbias vdd 0 bias vcasp vcasn vsplit en cas_bias

* Gate loads of the cells and the splitter that this fixture leaves out
* The 31 cascode gates left out are 4/1, about 25 fF each
cload_vcasn vcasn 0 0.8p
cload_vsplit vsplit 0 40f

* Refline wire and the junctions of the 31 cells left out
cwire_refline refline 0 160f

* Cell under test
xcell_a vdd 0 refline top_a vcasn sample_a dm_cell
xsteer_a vdd 0 top_a refline_a out_a dump_a nsplit_a sel_out_a sel_ref_a 0 steer_cell
cwire_top_a top_a 0 10f
vout_a_meter load out_a 0
vdump_a_meter vdd dump_a 0

* Splitter strap of the cell under test, at about vsplit less a split unit's Vgs
* The drawn cell's nsplit port is the row's nsplit strap, which runs beside
* refline. Tied to dump, its coupling to refline would read as dump current
* while refline settles.
vnsplit_a nsplit_a 0 0.75

* Second cell, holding refline at its working level
xcell_b vdd 0 refline top_b vcasn sample_b dm_cell
xsteer_b vdd 0 top_b refline load vdd vdd sel_out_b sel_ref_b 0 steer_cell
cwire_top_b top_b 0 10f

* Output held at 1.2 V by the load
vload load_source 0 1.2
rload load_source load 10

* Control inputs through their driver resistance
rsample_a sample_a_drive sample_a 1k
rsel_out_a sel_out_a_drive sel_out_a 1k
rsel_ref_a sel_ref_a_drive sel_ref_a 1k
rsample_b sample_b_drive sample_b 1k
rsel_out_b sel_out_b_drive sel_out_b 1k
rsel_ref_b sel_ref_b_drive sel_ref_b 1k

* Uncalibrated copy: M1 mirrored statically from a diode, drain held by an M2 cascode
iuncal vdd uncal_diode 2u
xuncal_diode uncal_diode uncal_diode 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuncal_copy uncal_mid uncal_diode 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuncal_cascode uncal_drain vcasn uncal_mid 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vuncal_meter load uncal_drain 0
