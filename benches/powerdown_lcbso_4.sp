* lcbso_4 power-down with VDDL off
* VDDH ramps from 0 to its corner value in 1 us, as at power-up, while VDDL and CLK stay at 0.
* Y floats once both output devices are off, so it is left for 10 s and read at the end.
VH vddh 0 pwl(0 0 1u {vdd})
VL vddl 0 0
VC clk 0 0
X1 clk y vddh vddl 0 lcbso_4

.control
* Let the steps grow to 1 s once the ramp is over; leakage sets Y on a scale of 0.1 s when cold
tran 1u 10 0 1
meas tran early find v(y) at=1
meas tran late find v(y) at=10
meas tran x_level find v(x1.x) at=10
meas tran xb_level find v(x1.xb) at=10
meas tran supply find v(vddh) at=10
* Average the supply over the last 9 s, because single points of such long steps are solver noise
meas tran drawn avg i(VH) from=1 to=10
let current = -1e6 * drawn

* Print the figures only when Y moved less than 10 mV in the last 9 s
let drift = abs(late - early)
if drift < 0.01
  echo "output_v = $&late"
  echo "vddh_current_ua = $&current"
else
  echo "powerdown: Y has not settled (at 1 s $&early V, at 10 s $&late V)"
end
.endc
.end
