* wplatch static current
* Six settled states: CLK at either level with D and the held Q at either value.
* Each state lasts 10 ns and the supplies are averaged over its last 2 ns.
VH vddh 0 {vdd}
VL vddl 0 {vddl}
VC clk 0 pwl(0 {vddl} 10n {vddl} 10.1n 0 30n 0 30.1n {vddl} 40n {vddl} 40.1n 0)
VD d 0 pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0)
X1 d clk q vddh vddl 0 wplatch

.control
tran 10p 60n
* Average each supply's signed current, so that solver noise cancels
meas tran high1 avg i(VH) from=8n to=10n
meas tran low1 avg i(VL) from=8n to=10n
meas tran high2 avg i(VH) from=18n to=20n
meas tran low2 avg i(VL) from=18n to=20n
meas tran high3 avg i(VH) from=28n to=30n
meas tran low3 avg i(VL) from=28n to=30n
meas tran high4 avg i(VH) from=38n to=40n
meas tran low4 avg i(VL) from=38n to=40n
meas tran high5 avg i(VH) from=48n to=50n
meas tran low5 avg i(VL) from=48n to=50n
meas tran high6 avg i(VH) from=58n to=60n
meas tran low6 avg i(VL) from=58n to=60n
meas tran q_low find v(q) at=20n
meas tran q_high find v(q) at=50n
let worst = 0
foreach state 1 2 3 4 5 6
  let total = abs(high$state) + abs(low$state)
  if total > worst
    let worst = total
  end
end
let worst = 1e6 * worst

* Print the figure only when Q held both values, so a wrong sequence leaves it missing
meas tran supply find v(vddh) at=1n
let middle = supply / 2
if q_low < middle & q_high > middle
  echo "current_ua = $&worst"
else
  echo "static: Q did not hold both values (q_low $&q_low V, q_high $&q_high V)"
end
.endc
.end
