* laocalidac splitter weights bench: share of the split unit in each branch

.include ../build/xschem/splitter.spice
.csparam supply={vdd}

* Supply, and the output at the bottom of its swing: vdd less full scale (31.875 x 2 uA) into 10 kOhm
vsupply vdd 0 {vdd}
viout iout 0 {vdd - 0.6375}
vdump dump 0 {vdd}

* Splitter gate at the level that cas_bias gives it at this corner (parameter vsplit of each corner)
vgate vsplit 0 {vsplit}

* Split unit drawn out of nsplit
isplit nsplit 0 2u

* Bits, set for each operating point
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* Point marker
vmark mark 0 0
rmark mark 0 1meg

xsplit vdd 0 nsplit vsplit iout dump b2 b1 b0 splitter

.control
set num_threads=1
set numdgt=8
save i(viout) i(vdump) v(mark)

* Create every result before the first point
* A vector made before the first op stays in the constant plot, where each later let updates it, so it outlives
* the plot of its own point. Each point also sets vmark to its own number, so that a point that fails can't pass
* off the currents of the one before.
let unit = 2e-6
let valid = 1
let point = 0
foreach branch b2 b1 b0 rem
  let out_$branch = 0
  let total_$branch = 0
end

* Read each binary branch alone on iout
foreach bit b2 b1 b0
  let point = point + 1
  alter vmark = $&point
  alter vb2 = 0
  alter vb1 = 0
  alter vb0 = 0
  alter v$bit = $&supply
  op
  if abs(v(mark) - point) gt 0.1
    echo "error: the point with $bit on did not solve"
    let valid = 0
  end
  let out_$bit = -i(viout)
  let total_$bit = -i(viout) - i(vdump)
end

* Read the remainder on dump with every bit on
let point = point + 1
alter vmark = $&point
alter vb2 = $&supply
alter vb1 = $&supply
alter vb0 = $&supply
op
if abs(v(mark) - point) gt 0.1
  echo "error: the point with every bit on did not solve"
  let valid = 0
end
let out_rem = -i(vdump)
let total_rem = -i(viout) - i(vdump)

* Check that every point carried the whole unit
foreach branch b2 b1 b0 rem
  if abs(total_$branch / unit - 1) gt 0.01
    echo "error: with the $branch branch read, the branches do not carry the 2 uA split unit"
    print total_$branch
    let valid = 0
  end
  if out_$branch le 0
    echo "error: the $branch branch carries no current"
    let valid = 0
  end
end

* Compare each share with 4/8, 2/8, 1/8 and 1/8, in % of a unit
let error_b2 = 100 * (out_b2 / total_b2 - 0.5)
let error_b1 = 100 * (out_b1 / total_b1 - 0.25)
let error_b0 = 100 * (out_b0 / total_b0 - 0.125)
let error_rem = 100 * (out_rem / total_rem - 0.125)

* Keep the error of largest magnitude, with its sign
let worst = error_b2
foreach branch b1 b0 rem
  if abs(error_$branch) gt abs(worst)
    let worst = error_$branch
  end
end

if valid
  echo "b2_error_pct = $&error_b2"
  echo "b1_error_pct = $&error_b1"
  echo "b0_error_pct = $&error_b0"
  echo "rem_error_pct = $&error_rem"
  echo "weight_error_pct = $&worst"
end
.endc
.end
