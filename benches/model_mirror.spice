* Model bench fixture: reference mirror, sampling cell and splitter, at DC

* The mirror sources into refline, where a cell samples through its reference
* switch. A second cell, its switch held closed on refline, copies that level
* statically and feeds the splitter through its split switch. The splitter's
* weights are ratios, so the static copy's own error drops out of them.
.subckt mirror_set vdd iref mirror_out refline split_out split_dump b2 b1 b0
xmirror vdd 0 iref iref mirror_out bias vcasp vdd ref_mirror
xbias vdd 0 bias vcasp vcasn vsplit vdd cas_bias
xcell_sample vdd 0 refline top_sample vcasn on dm_cell
xsteer_sample vdd 0 top_sample refline dump dump dump 0 on 0 steer_cell
xcell_copy vdd 0 refline top_copy vcasn on dm_cell
xsteer_copy vdd 0 top_copy refline dump dump nsplit 0 0 on steer_cell
xsplit vdd 0 nsplit vsplit split_out split_dump b2 b1 b0 splitter
rdump dump vdd 20
ron vdd on 1k
.ends mirror_set
