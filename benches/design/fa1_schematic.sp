fa_1 schematic design run
# ==============================================================================
# fa1_schematic.sp   design run of the fa_1 schematic
# ==============================================================================
# Run inside a corner folder made by run_fa1_schematic.sh. The folder holds
# corner.sp (models, supply, temperature) and fa_1.cdl, a copy of the cell
# with its M lines called as the kit's device subcircuits.

.include corner.sp
.include fa_1.cdl

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
VPWR  vpwr  0  {supply}
VGND  vgnd  0  0

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Nine 10 ns vectors with 100 ps edges, A B CIN in order:
# 000 001 010 011 110 111 100 101 100. The last three toggle only CIN with
# A = 1 and B = 0, so COUT follows CIN both ways for the delay.
VA    a    0  pwl(0 0  40n 0  40.1n {supply})
VB    b    0  pwl(0 0  20n 0  20.1n {supply}  60n {supply}  60.1n 0)
VCIN  cin  0  pwl(0 0
+                 10n 0         10.1n {supply}  20n {supply}  20.1n 0
+                 30n 0         30.1n {supply}  40n {supply}  40.1n 0
+                 50n 0         50.1n {supply}  60n {supply}  60.1n 0
+                 70n 0         70.1n {supply}  80n {supply}  80.1n 0)

# ------------------------------------------------------------------------------
# Cell under test and loads
# ------------------------------------------------------------------------------
# port order   A     B     CIN   VGND  VNB   VPB   VPWR  COUT           SUM
X0             a     b     cin   vgnd  vgnd  vpwr  vpwr  cout           sum           fa_1
X1             vpwr  vgnd  sum   vgnd  vgnd  vpwr  vpwr  sum_load_cout  sum_load_sum  fa_1
X2             vpwr  vgnd  cout  vgnd  vgnd  vpwr  vpwr  cout_load_cout cout_load_sum fa_1

.control
set num_threads=1

tran 10p 90n 0 20p

# ------------------------------------------------------------------------------
# Truth table
# ------------------------------------------------------------------------------
compose a_bit    values 0 0 0 0 1 1 1 1 1
compose b_bit    values 0 0 1 1 1 1 0 0 0
compose cin_bit  values 0 1 0 1 0 1 0 1 0
compose sum_exp  values 0 1 1 0 0 1 1 0 1
compose cout_exp values 0 0 0 1 1 1 0 1 0

let vdd      = v(vpwr)[0]
let half     = vdd / 2
let vectors  = 9
let failures = 0

# ------------------------------------------------------------------------------
# Settled levels
# ------------------------------------------------------------------------------
# Each vector is sampled at its last instant, when the next edge starts. The
# worst levels are taken over the first eight vectors, which hold the eight
# input codes once each; the ninth is checked like the rest.
let sum_level  = vector(vectors)
let cout_level = vector(vectors)
let k = 0
while k < vectors
  let t_end = (k + 1) * 10n
  meas tran sum_at find v(sum) at=$&t_end
  meas tran cout_at find v(cout) at=$&t_end
  let sum_level[k]  = sum_at
  let cout_level[k] = cout_at
  let k = k + 1
end

echo
echo "vector  A B CIN  SUM mV (expected)  COUT mV (expected)"
let k = 0
while k < vectors
  let n      = k + 1
  let a      = a_bit[k]
  let b      = b_bit[k]
  let c      = cin_bit[k]
  let s_mv   = floor(sum_level[k] * 1000 + 0.5)
  let s_exp  = sum_exp[k]
  let co_mv  = floor(cout_level[k] * 1000 + 0.5)
  let co_exp = cout_exp[k]
  echo "$&n       $&a $&b $&c    $&s_mv ($&s_exp)  $&co_mv ($&co_exp)"
  let k = k + 1
end

# ------------------------------------------------------------------------------
# Logic check
# ------------------------------------------------------------------------------
let high_limit = 0.9 * vdd
let low_limit  = 0.1 * vdd
let k = 0
while k < vectors
  let n = k + 1
  if sum_exp[k] = 1
    if sum_level[k] < high_limit
      echo "FAIL SUM vector $&n is below 90 % of the supply"
      let failures = failures + 1
    end
  else
    if sum_level[k] > low_limit
      echo "FAIL SUM vector $&n is above 10 % of the supply"
      let failures = failures + 1
    end
  end
  if cout_exp[k] = 1
    if cout_level[k] < high_limit
      echo "FAIL COUT vector $&n is below 90 % of the supply"
      let failures = failures + 1
    end
  else
    if cout_level[k] > low_limit
      echo "FAIL COUT vector $&n is above 10 % of the supply"
      let failures = failures + 1
    end
  end
  let k = k + 1
end

# ------------------------------------------------------------------------------
# Worst levels
# ------------------------------------------------------------------------------
let sum_high_worst  = 2 * vdd
let sum_low_worst   = -vdd
let cout_high_worst = 2 * vdd
let cout_low_worst  = -vdd
let sum_high_at  = 0
let sum_low_at   = 0
let cout_high_at = 0
let cout_low_at  = 0
let k = 0
while k < 8
  let n = k + 1
  if sum_exp[k] = 1
    if sum_level[k] < sum_high_worst
      let sum_high_worst = sum_level[k]
      let sum_high_at    = n
    end
  else
    if sum_level[k] > sum_low_worst
      let sum_low_worst = sum_level[k]
      let sum_low_at    = n
    end
  end
  if cout_exp[k] = 1
    if cout_level[k] < cout_high_worst
      let cout_high_worst = cout_level[k]
      let cout_high_at    = n
    end
  else
    if cout_level[k] > cout_low_worst
      let cout_low_worst = cout_level[k]
      let cout_low_at    = n
    end
  end
  let k = k + 1
end

let sum_high_mv  = floor(sum_high_worst * 1000 + 0.5)
let sum_low_mv   = floor(sum_low_worst * 1000 + 0.5)
let cout_high_mv = floor(cout_high_worst * 1000 + 0.5)
let cout_low_mv  = floor(cout_low_worst * 1000 + 0.5)
echo
echo "worst SUM high  $&sum_high_mv mV at vector $&sum_high_at"
echo "worst SUM low   $&sum_low_mv mV at vector $&sum_low_at"
echo "worst COUT high $&cout_high_mv mV at vector $&cout_high_at"
echo "worst COUT low  $&cout_low_mv mV at vector $&cout_low_at"

# ------------------------------------------------------------------------------
# CIN to COUT delay
# ------------------------------------------------------------------------------
# The windows open 1 ns before the CIN edges at 70 ns (vector 8, COUT rises)
# and 80 ns (vector 9, COUT falls).
let cout_rise = -1
let cout_fall = -1
meas tran cout_rise trig v(cin) val=$&half td=69n rise=1 targ v(cout) val=$&half td=69n rise=1
meas tran cout_fall trig v(cin) val=$&half td=79n fall=1 targ v(cout) val=$&half td=79n fall=1

let rise_ps = floor(cout_rise * 1e13 + 0.5) / 10
let fall_ps = floor(cout_fall * 1e13 + 0.5) / 10
echo
echo "CIN to COUT rise $&rise_ps ps"
echo "CIN to COUT fall $&fall_ps ps"
if cout_rise <= 0
  echo "FAIL CIN to COUT rise not measured"
  let failures = failures + 1
end
if cout_fall <= 0
  echo "FAIL CIN to COUT fall not measured"
  let failures = failures + 1
end

echo
if failures = 0
  echo "fa_1 schematic PASS"
else
  echo "fa_1 schematic FAIL with $&failures errors"
end
.endc

.end
