CVSL flip and latch write, tt 25 C

.lib cornerMOShv.lib mos_tt
.temp 25
.param vddh=3.3 vddl=1.2 wn=4
.option noinit

* drive the supply, D and the low-swing clock pair
* Ideal complementary clocks are used so that only each circuit's own ratio is measured.
Vh vddh 0 {vddh}
Vone one 0 {vddh}
Vck ck 0 pwl(0 0 1n 0 1.1n {vddl} 11n {vddl} 11.1n 0)
Vckb ckb 0 pwl(0 {vddl} 1n {vddl} 1.1n 0 11n 0 11.1n {vddl})

* build the CVSL stage, scanned NMOS against 0.3/0.6 PMOS
* Split the 12 um NMOS into two fingers, because the model holds only up to 10 um a finger.
Xn1 x ck 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xn2 xb ckb 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xp1 x xb vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xp2 xb x vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Cx x 0 5f
Cxb xb 0 5f

.subckt wplatch d clk q vddh
* store on S and SB
Xsn1 sb s 0 0 sg13_hv_nmos w=1.0u l=0.45u
Xsp1 sb s vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xsn2 s sb 0 0 sg13_hv_nmos w=1.0u l=0.45u
Xsp2 s sb vddh vddh sg13_hv_pmos w=0.3u l=0.6u
* write through the clocked pass and pull-down
Xpass s clk d 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xclk sb clk n 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xdata n d 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
* buffer Q from SB
Xon q sb 0 0 sg13_hv_nmos w=0.75u l=0.45u
Xop q sb vddh vddh sg13_hv_pmos w=1.5u l=0.4u
.ends wplatch

* write 1 and 0 into two latches with the same NMOS width
Xw1 one ck q1 vddh wplatch
Xw0 0 ck q0 vddh wplatch
C1 q1 0 5f
C0 q0 0 5f

* hold S at 0 V to read the open-loop write-1 level of SB
Xopen_p sbo 0 vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xopen_c sbo ck no 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}
Xopen_d no vddh 0 0 sg13_hv_nmos w={wn*1u} l=0.45u ng={wn > 10 ? 2 : 1}

* tie a storage inverter's input to its output to read its trip point
Xtp trip trip vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xtn trip trip 0 0 sg13_hv_nmos w=1.0u l=0.45u

* start every circuit in the state opposite to the one CK high asks for
.ic v(x)={vddh} v(xb)=0
.ic v(xw1.s)=0 v(xw1.sb)={vddh} v(xw0.s)={vddh} v(xw0.sb)=0

.control
echo "cvsl NMOS um | CK high: X V, XB V, X fall ns | CK low: XB V, X V, XB fall ns"
echo "latch NMOS um | write 1: CK to Q ns, SB V, open-loop SB V | write 0: CK to Q ns, S V"
foreach width 1 2 4 6 8 12
  alterparam wn=$width
  reset
  tran 5p 21n 0 20p

  * sample the CVSL nodes at the end of each clock phase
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

  * time both latch writes from CK rise
  let write_1 = 0
  let write_0 = 0
  meas tran write_1 trig v(ck) val=$&half_l rise=1 targ v(q1) val=$&half_h rise=1
  meas tran write_0 trig v(ck) val=$&half_l rise=1 targ v(q0) val=$&half_h fall=1
  meas tran sb_1 find v(xw1.sb) at=10.9n
  meas tran s_0 find v(xw0.s) at=10.9n
  meas tran sb_open find v(sbo) at=10.9n

  * report in V and ns, 0 ns meaning no flip
  let a = floor(1000*x_on + 0.5)/1000
  let b = floor(1000*xb_on + 0.5)/1000
  let c = floor(1e12*fall_x + 0.5)/1000
  let d = floor(1000*xb_off + 0.5)/1000
  let e = floor(1000*x_off + 0.5)/1000
  let f = floor(1e12*fall_xb + 0.5)/1000
  echo "cvsl $width | $&a $&b $&c | $&d $&e $&f"
  let g = floor(1e12*write_1 + 0.5)/1000
  let h = floor(1000*sb_1 + 0.5)/1000
  let i = floor(1e12*write_0 + 0.5)/1000
  let j = floor(1000*s_0 + 0.5)/1000
  let k = floor(1000*sb_open + 0.5)/1000
  echo "latch $width | $&g $&h $&k | $&i $&j"
end

* report the storage inverter trip point
let trip_point = floor(1000*v(trip)[0] + 0.5)/1000
echo "storage inverter trip point $&trip_point V"
.endc

.end
