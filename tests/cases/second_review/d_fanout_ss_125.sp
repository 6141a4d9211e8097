wplatch D fanout, ss 125 C

.lib cornerMOShv.lib mos_ss
.temp 125
.param vddh=3.0 vddl=1.08
.option noinit

.subckt inv_1 a y vddh
Xn y a 0 0 sg13_hv_nmos w=0.75u l=0.45u
Xp y a vddh vddh sg13_hv_pmos w=1.5u l=0.4u
.ends inv_1

.subckt wplatch d clk q vddh
* store on S and SB
Xsn1 sb s 0 0 sg13_hv_nmos w=1.0u l=0.45u
Xsp1 sb s vddh vddh sg13_hv_pmos w=0.3u l=0.6u
Xsn2 s sb 0 0 sg13_hv_nmos w=1.0u l=0.45u
Xsp2 s sb vddh vddh sg13_hv_pmos w=0.3u l=0.6u
* write through the clocked pass and pull-down
Xpass s clk d 0 sg13_hv_nmos w=4.0u l=0.45u
Xclk sb clk n 0 sg13_hv_nmos w=4.0u l=0.45u
Xdata n d 0 0 sg13_hv_nmos w=4.0u l=0.45u
* buffer Q from SB
Xon q sb 0 0 sg13_hv_nmos w=0.75u l=0.45u
Xop q sb vddh vddh sg13_hv_pmos w=1.5u l=0.4u
.ends wplatch

* hold CLK high and raise the driver inputs once
Vh vddh 0 {vddh}
Vclk clk 0 {vddl}
Va a 0 pwl(0 0 1n 0 1.1n {vddh})

* load one inv_1 with one latch
Xdrv1 a d1 vddh inv_1
Xl1 d1 clk q1 vddh wplatch
C1 q1 0 5f

* load one inv_1 with two latches
Xdrv2 a d2 vddh inv_1
Xl2 d2 clk q2 vddh wplatch
Xl2b d2 clk q2b vddh wplatch
C2 q2 0 5f
C2b q2b 0 5f

* load one inv_1 with four latches
Xdrv4 a d4 vddh inv_1
Xl4 d4 clk q4 vddh wplatch
Xl4b d4 clk q4b vddh wplatch
Xl4c d4 clk q4c vddh wplatch
Xl4d d4 clk q4d vddh wplatch
C4 q4 0 5f
C4b q4b 0 5f
C4c q4c 0 5f
C4d q4d 0 5f

* start every latch holding 1
.ic v(xl1.s)={vddh} v(xl1.sb)=0
.ic v(xl2.s)={vddh} v(xl2.sb)=0 v(xl2b.s)={vddh} v(xl2b.sb)=0
.ic v(xl4.s)={vddh} v(xl4.sb)=0 v(xl4b.s)={vddh} v(xl4b.sb)=0
.ic v(xl4c.s)={vddh} v(xl4c.sb)=0 v(xl4d.s)={vddh} v(xl4d.sb)=0

.control
tran 5p 51n 0 20p

* time the write from the driver input and from D, 0 ps meaning no write
let half = v(vddh)[0]/2
foreach load 1 2 4
  let a_d = 0
  let d_q = 0
  let a_q = 0
  meas tran a_d trig v(a) val=$&half rise=1 targ v(d$load) val=$&half fall=1
  meas tran d_q trig v(d$load) val=$&half fall=1 targ v(q$load) val=$&half fall=1
  meas tran a_q trig v(a) val=$&half rise=1 targ v(q$load) val=$&half fall=1
  meas tran d_low find v(d$load) at=5n
  meas tran s_end find v(xl{$load}.s) at=50.9n
  meas tran q_end find v(q$load) at=50.9n
  let ad = floor(1e12*a_d + 0.5)
  let dq = floor(1e12*d_q + 0.5)
  let aq = floor(1e12*a_q + 0.5)
  let dl = floor(1000*d_low + 0.5)
  let se = floor(1000*s_end + 0.5)
  let qe = floor(1000*q_end + 0.5)
  echo "$load on D: A to D $&ad ps, D to Q $&dq ps, A to Q $&aq ps, D $&dl mV at 5 ns, S $&se mV and Q $&qe mV at 50.9 ns"
end
.endc

.end
