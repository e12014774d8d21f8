uttile_idice_lat clock strikes in hold, against sg13g2_dlhq_1
.param vdd=1.2
.param rise=10p fall=100p strike_at=600p
.param charge_one_clkb1=0 charge_zero_clkb1=0 charge_one_clkb3=0 charge_zero_clkb3=0
.param charge_one_qint=0 charge_zero_qint=0 charge_one_qint_b=0 charge_zero_qint_b=0

* supply and clock
vdd vdd 0 {vdd}
vclk clk 0 pwl(0 {vdd} 200p {vdd} 220p 0)

* data
* D writes the stored bit while CLK is high, then turns to its complement for the strike.
vd_one d_one 0 pwl(0 {vdd} 400p {vdd} 420p 0)
vd_zero d_zero 0 pwl(0 0 400p 0 420p {vdd})

* latches under test
xlatch_one_clkb1 d_one clk q_one_clkb1 vdd 0 uttile_idice_lat
xlatch_zero_clkb1 d_zero clk q_zero_clkb1 vdd 0 uttile_idice_lat
xlatch_one_clkb3 d_one clk q_one_clkb3 vdd 0 uttile_idice_lat
xlatch_zero_clkb3 d_zero clk q_zero_clkb3 vdd 0 uttile_idice_lat

* reference latches
xreference_one_qint q_one_qint d_one clk vdd 0 sg13g2_dlhq_1
xreference_zero_qint q_zero_qint d_zero clk vdd 0 sg13g2_dlhq_1
xreference_one_qint_b q_one_qint_b d_one clk vdd 0 sg13g2_dlhq_1
xreference_zero_qint_b q_zero_qint_b d_zero clk vdd 0 sg13g2_dlhq_1

* strikes
* A top-level node named xlatch_one_clkb1.clkb1 is the inner net clkb1 of that instance once ngspice flattens it.
* CLK is not struck, because it has only gates in this cell. A strike on it lands in the clock driver.
* In hold clkb1 and clkb3 are high, so their strikes pull them low. The reference's strikes pull each node away from its stored level.
istrike_one_clkb1 xlatch_one_clkb1.clkb1 0 exp(0 {charge_one_clkb1 * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_zero_clkb1 xlatch_zero_clkb1.clkb1 0 exp(0 {charge_zero_clkb1 * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_one_clkb3 xlatch_one_clkb3.clkb3 0 exp(0 {charge_one_clkb3 * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_zero_clkb3 xlatch_zero_clkb3.clkb3 0 exp(0 {charge_zero_clkb3 * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_one_qint xreference_one_qint.qint 0 exp(0 {charge_one_qint * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_zero_qint 0 xreference_zero_qint.qint exp(0 {charge_zero_qint * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_one_qint_b 0 xreference_one_qint_b.qint_b exp(0 {charge_one_qint_b * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})
istrike_zero_qint_b xreference_zero_qint_b.qint_b 0 exp(0 {charge_zero_qint_b * 1f / (fall - rise)} {strike_at} {rise} {strike_at} {fall})

.control
* All eight searches run side by side in each transient, since their circuits share only ideal sources.
* Charges are in fC. The first step tries the bound, and ten halvings on a log scale then narrow the bracket from 0.1 to 500 fC to within 1 %.
compose stored values 1 0 1 0 1 0 1 0
let floor = 0.1
let bound = 500
let low = vector(8) * 0 + floor
let high = vector(8) * 0 + bound
let trial = high
let step = 0
while step lt 11

  * charges
  let k = 0
  foreach case one_clkb1 zero_clkb1 one_clkb3 zero_clkb3 one_qint zero_qint one_qint_b zero_qint_b
    let value = trial[k]
    alterparam charge_{$case} = $&value
    let k = k + 1
  end
  reset
  tran 10p 2.6n

  * upsets
  * A bit is lost when any storage node or Q ends the run on the wrong side of vdd/2.
  * Compare with gt and lt, because > and < redirect output in ngspice's control language.
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let lost = vector(8) * 0
  let k = 0
  foreach case one_clkb1 zero_clkb1 one_clkb3 zero_clkb3
    let high_level = stored[k] * v(vdd)[last]
    let low_level = v(vdd)[last] - high_level
    let lost[k] = (abs(v(xlatch_{$case}.w4)[last] - high_level) gt half) + (abs(v(xlatch_{$case}.w3)[last] - high_level) gt half) + (abs(v(xlatch_{$case}.q1)[last] - low_level) gt half) + (abs(v(xlatch_{$case}.q3)[last] - low_level) gt half) + (abs(v(q_{$case})[last] - high_level) gt half)
    let k = k + 1
  end
  foreach case one_qint zero_qint one_qint_b zero_qint_b
    let high_level = stored[k] * v(vdd)[last]
    let low_level = v(vdd)[last] - high_level
    let lost[k] = (abs(v(xreference_{$case}.qint)[last] - high_level) gt half) + (abs(v(xreference_{$case}.qint_b)[last] - low_level) gt half) + (abs(v(q_{$case})[last] - high_level) gt half)
    let k = k + 1
  end
  let lost = lost gt 0
  echo step $&step lost $&lost

  * brackets
  * A search that keeps its bit at the bound holds both ends of its bracket there.
  if step eq 0
    let low = lost * low + (1 - lost) * bound
  else
    let high = lost * trial + (1 - lost) * high
    let low = lost * low + (1 - lost) * trial
  end
  let trial = sqrt(low * high)
  let step = step + 1
end

* figures
let charge = sqrt(low * high)
echo charges in fC $&charge
let clkb1_charge_fc = vecmin(charge[0,1])
let clkb3_charge_fc = vecmin(charge[2,3])
let clock_charge_fc = vecmin(charge[0,3])
let clock_at_bound = clock_charge_fc ge bound
let reference_charge_fc = vecmin(charge[4,7])
let hold_ratio = clock_charge_fc / reference_charge_fc

* searches at the floor
* A search that lost the bit at every trial still has the floor as the low end of its bracket, and its charge measures nothing.
* Leave out the charges of that side and the hold ratio. The echo in their place has no "=", so that no reader takes it for a figure.
let at_floor = low le floor
let clock_at_floor = vecmax(at_floor[0,3])
let reference_at_floor = vecmax(at_floor[4,7])
print clock_at_bound clock_at_floor reference_at_floor
if clock_at_floor eq 0
  print clkb1_charge_fc clkb3_charge_fc clock_charge_fc
else
  echo a clock search ended at its floor of $&floor fC so the clock charges and the hold ratio are void
end
if reference_at_floor eq 0
  print reference_charge_fc
else
  echo a reference search ended at its floor of $&floor fC so the reference charge and the hold ratio are void
end
if clock_at_floor + reference_at_floor eq 0
  print hold_ratio
end
.endc
