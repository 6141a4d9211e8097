* lcbcvsl_4 power-down with VDDL off
* VDDH ramps from 0 to its corner value in 1 us, as at power-up, while VDDL and CLK stay at 0.
* Nothing pulls X or XB down, so XB settles where the CVSL PMOS leave it and the output inverter
* follows it; the cell is left for 20 s, because at the fast corner Y still moves after 1 s.
VH vddh 0 pwl(0 0 1u {vdd})
VL vddl 0 0
VC clk 0 0
X1 clk y vddh vddl 0 lcbcvsl_4

.control
* Let the steps grow to 1 s once the ramp is over; leakage sets X and XB on a scale of seconds when cold
tran 1u 20 0 1
meas tran early find v(y) at=10
meas tran late find v(y) at=20
meas tran x_level find v(x1.x) at=20
meas tran xb_level find v(x1.xb) at=20
meas tran supply find v(vddh) at=20
* Average the supply over the last 10 s, because single points of such long steps are solver noise
meas tran drawn avg i(VH) from=10 to=20
let current = -1e6 * drawn

* Print the figures only when Y moved less than 10 mV in the last 10 s
let drift = abs(late - early)
if drift < 0.01
  echo "output_v = $&late"
  echo "vddh_current_ua = $&current"
else
  echo "powerdown: Y has not settled (at 10 s $&early V, at 20 s $&late V)"
end
.endc
.end
