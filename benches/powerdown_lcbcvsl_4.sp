* lcbcvsl_4 power-down with VDDL off
VH vddh 0 pwl(0 0 1u {vdd})
VL vddl 0 0
VC clk 0 0
X1 clk y vddh vddl 0 lcbcvsl_4

.control
* Ramp VDDH in 1 us and let the steps grow to 1 s; nothing pulls X or XB down, and at the fast
* corner Y still moves 1 s after power-up, so the cell is left for 20 s
tran 1u 20 0 1
meas tran early find v(y) at=10
meas tran late find v(y) at=20
meas tran xb_early find v(x1.xb) at=10
meas tran x_level find v(x1.x) at=20
meas tran xb_level find v(x1.xb) at=20
meas tran supply find v(vddh) at=20
* Average the supply over the last 10 s, because single points of such long steps are solver noise
meas tran drawn avg i(VH) from=10 to=20
let current = -1e6 * drawn

* Print the figures only when Y and XB, which sets the current, moved less than 10 mV in the last 10 s
let drift = abs(late - early)
let xb_drift = abs(xb_level - xb_early)
if drift < 0.01 & xb_drift < 0.01
  echo "output_v = $&late"
  echo "vddh_current_ua = $&current"
else
  echo "powerdown: Y or XB has not settled (Y $&early V and $&late V, XB $&xb_early V and $&xb_level V at 10 and 20 s)"
end
.endc
.end
