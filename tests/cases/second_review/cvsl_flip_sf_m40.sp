CVSL stage flip, sf -40 C

.lib cornerMOShv.lib mos_sf
.temp -40
.param vddh=3.795 vddl=1.02 wn=4
.option noinit

* drive the supply and the low-swing clock pair
* Ideal complementary clocks are used so that only the stage's own ratio is measured.
Vh vddh 0 {vddh}
Vck ck 0 pwl(0 0 1n 0 1.1n {vddl} 11n {vddl} 11.1n 0)
Vckb ckb 0 pwl(0 {vddl} 1n {vddl} 1.1n 0 11n 0 11.1n {vddl})

* build the stage, scanned NMOS against 0.3/0.6 PMOS
* Split the 12 um NMOS into two fingers, because the model holds only up to 10 um a finger.
Xn1 x ck 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xn2 xb ckb 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xp1 x xb vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xp2 xb x vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Cx x 0 5f
Cxb xb 0 5f

* start in the state that CK low leaves
.ic v(x)={vddh} v(xb)=0

.control
echo "NMOS um | CK high: X V, XB V, X fall ns | CK low: XB V, X V, XB fall ns"
foreach width 1 2 4 6 8 12
  alterparam wn=$width
  reset
  tran 5p 21n 0 20p

  * sample both nodes at the end of each clock phase
  let half_h = v(vddh)[0]/2
  let half_l = v(ckb)[0]/2
  let fall_x = 0
  let fall_xb = 0
  meas tran x_on find v(x) at=10.9n
  meas tran xb_on find v(xb) at=10.9n
  meas tran xb_off find v(xb) at=20.9n
  meas tran x_off find v(x) at=20.9n
  meas tran fall_x trig v(ck) val=$&half_l rise=1 targ v(x) val=$&half_h fall=1
  meas tran fall_xb trig v(ckb) val=$&half_l rise=1 targ v(xb) val=$&half_h fall=1

  * round to mV and ps, 0 ns meaning no flip
  let a = floor(1000*x_on + 0.5)/1000
  let b = floor(1000*xb_on + 0.5)/1000
  let c = floor(1e12*fall_x + 0.5)/1000
  let d = floor(1000*xb_off + 0.5)/1000
  let e = floor(1000*x_off + 0.5)/1000
  let f = floor(1e12*fall_xb + 0.5)/1000
  echo "$width | $&a $&b $&c | $&d $&e $&f"
end
.endc

.end
