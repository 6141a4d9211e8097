* lcbcvsl_4 static current
VH vddh 0 {vdd}
VL vddl 0 {vddl}
* Hold CLK high from the operating point, then low, then high again, 10 ns each
VC clk 0 pwl(0 {vddl} 10n {vddl} 10.1n 0 20n 0 20.1n {vddl})
X1 clk y vddh vddl 0 lcbcvsl_4

.control
tran 10p 30n
* Average each supply's signed current over the last 2 ns of each state, so that solver noise cancels
meas tran high1 avg i(VH) from=8n to=10n
meas tran low1 avg i(VL) from=8n to=10n
meas tran high2 avg i(VH) from=18n to=20n
meas tran low2 avg i(VL) from=18n to=20n
meas tran high3 avg i(VH) from=28n to=30n
meas tran low3 avg i(VL) from=28n to=30n
meas tran y_low1 find v(y) at=10n
meas tran y_high find v(y) at=20n
meas tran y_low2 find v(y) at=30n
let worst = 0
foreach state 1 2 3
  let total = abs(high$state) + abs(low$state)
  if total > worst
    let worst = total
  end
end
let worst = 1e6 * worst

* Print the figure only when Y held both levels, so a wrong sequence leaves it missing
meas tran supply find v(vddh) at=1n
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
if y_low1 < low_limit & y_low2 < low_limit & y_high > high_limit
  echo "current_ua = $&worst"
else
  echo "static: Y did not hold both levels (CLK high $&y_low1 V and $&y_low2 V, CLK low $&y_high V)"
end
.endc
.end
