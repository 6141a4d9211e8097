lcbso_4 output sense, tt 25 C

.lib cornerMOShv.lib mos_tt
.temp 25
.param vddh=3.3 vddl=1.2
.option noinit

* drive the supplies and one low-swing clock pulse
Vh vddh 0 {vddh}
Vl vddl 0 {vddl}
Vck ck 0 pwl(0 0 2n 0 2.1n {vddl} 7n {vddl} 7.1n 0)

* invert the clock on VDDL, PMOS body on the VDDL well
Xin ckb ck 0 0 sg13_hv_nmos w=1.0u l=0.45u
Xip ckb ck vddl vddl sg13_hv_pmos w=2.0u l=0.4u

* convert the clock in the CVSL stage
Xn1 x ck 0 0 sg13_hv_nmos w=4.0u l=0.45u
Xn2 xb ckb 0 0 sg13_hv_nmos w=4.0u l=0.45u
Xp1 x xb vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xp2 xb x vddh vddh sg13_hv_pmos w=0.3u l=0.6u

* drive the output NMOS from CK and its PMOS from XB
Xon out ck 0 0 sg13_hv_nmos w=4.0u l=0.45u
Xop out xb vddh vddh sg13_hv_pmos w=4.0u l=0.4u
Cout out 0 50f

* repeat the output stage with its PMOS on X
Xan alt ck 0 0 sg13_hv_nmos w=4.0u l=0.45u
Xap alt x vddh vddh sg13_hv_pmos w=4.0u l=0.4u
Calt alt 0 50f

.control
tran 5p 12n 0 20p

* sample levels before, during and after the pulse
foreach node ck x xb out alt
  meas tran before find v($node) at=1.9n
  meas tran during find v($node) at=6.9n
  meas tran after find v($node) at=11.9n
  let b = floor(1000*before + 0.5)
  let d = floor(1000*during + 0.5)
  let e = floor(1000*after + 0.5)
  echo "$node: $&b mV with CK low, $&d mV with CK high, $&e mV with CK low again"
end

* time the output edges against CK
let half_l = v(vddl)[0]/2
let half_h = v(vddh)[0]/2
meas tran fall trig v(ck) val=$&half_l rise=1 targ v(out) val=$&half_h fall=1
meas tran rise trig v(ck) val=$&half_l fall=1 targ v(out) val=$&half_h rise=1
let f = floor(1e12*fall + 0.5)
let r = floor(1e12*rise + 0.5)
echo "out edges: CK rise to out fall $&f ps, CK fall to out rise $&r ps"
.endc

.end
