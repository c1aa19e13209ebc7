papwake_lvlshift: delay up and down, static current, pull-up with VDDL absent
.option num_threads=1
.param vlow=1.62 vhigh=1.98

* SUPPLIES
vupl upl 0 {vlow}
vuph uph 0 {vhigh}
vdnl dnl 0 {vhigh}
vdnh dnh 0 {vlow}
vcpl cpl 0 {vdd}
vcph cph 0 {vdd}
voffh offh 0 {vdd}
voffl offl 0 0

* Drivers and loads sit on their own sources so that only the shifter's
* current reaches the supplies that are measured.
vdrvup drvup 0 {vlow}
vdrvdn drvdn 0 {vhigh}
vdrvc drvc 0 {vdd}
vldup ldup 0 {vhigh}
vlddn lddn 0 {vlow}
vldc ldc 0 {vdd}

* STIMULUS
vinup srcup 0 pulse(0 {vlow} 100n 1n 1n 400n 1u)
vindn srcdn 0 pulse(0 {vhigh} 100n 1n 1n 400n 1u)
vinc srcc 0 pulse(0 {vdd} 100n 1n 1n 400n 1u)

.subckt driver a y vp
xp1 m a vp vp sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 m a 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 y m vp vp sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y m 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* 50 fF of wiring and switch gates plus one inverter
.subckt load y vp
xc y 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xp z y vp vp sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn z y 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* UP, 1.62 V TO 1.98 V
xdup srcup inup drvup driver
xup upl uph 0 inup outup papwake_lvlshift
xlup outup ldup load

* DOWN, 1.98 V TO 1.62 V
xddn srcdn indn drvdn driver
xdn dnl dnh 0 indn outdn papwake_lvlshift
xldn outdn lddn load

* CORNER SUPPLY WITH THE HEADER PULL-UP
xdc srcc inc drvc driver
xc cpl cph 0 inc outc papwake_lvlshift
xlc outc ldc load
xpuc outc cpl cph cph sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VDDL ABSENT, BOTH START STATES
xlo offl offh 0 offl outlo papwake_lvlshift
xllo outlo ldc load
xpulo outlo offl offh offh sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhi offl offh 0 offl outhi papwake_lvlshift
xlhi outhi ldc load
xpuhi outhi offl offh offh sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ic v(outlo)=0 v(xlo.outb)={vdd} v(outhi)={vdd} v(xhi.outb)=0

.tran 0.05n 900n

* DELAYS
.meas tran up_rise trig v(inup) val={vlow/2} rise=1 targ v(outup) val={vhigh/2} rise=1
.meas tran up_fall trig v(inup) val={vlow/2} fall=1 targ v(outup) val={vhigh/2} fall=1
.meas tran dn_rise trig v(indn) val={vhigh/2} rise=1 targ v(outdn) val={vlow/2} rise=1
.meas tran dn_fall trig v(indn) val={vhigh/2} fall=1 targ v(outdn) val={vlow/2} fall=1
.meas tran lvlshift_up_ns param='max(up_rise, up_fall)*1e9'
.meas tran lvlshift_down_ns param='max(dn_rise, dn_fall)*1e9'

* STATIC CURRENT, OUT HIGH THEN LOW
.meas tran ih_c avg i(vcph) from=400n to=490n
.meas tran il_c avg i(vcpl) from=400n to=490n
.meas tran ih_c0 avg i(vcph) from=800n to=890n
.meas tran il_c0 avg i(vcpl) from=800n to=890n
.meas tran lvlshift_static_na param='max(-ih_c-il_c, -ih_c0-il_c0)*1e9'
.meas tran ih_up avg i(vuph) from=400n to=490n
.meas tran il_up avg i(vupl) from=400n to=490n
.meas tran ih_up0 avg i(vuph) from=800n to=890n
.meas tran il_up0 avg i(vupl) from=800n to=890n
.meas tran ih_dn avg i(vdnh) from=400n to=490n
.meas tran il_dn avg i(vdnl) from=400n to=490n
.meas tran ih_dn0 avg i(vdnh) from=800n to=890n
.meas tran il_dn0 avg i(vdnl) from=800n to=890n
.meas tran lvlshift_static_cross_na param='max(max(-ih_up-il_up, -ih_up0-il_up0), max(-ih_dn-il_dn, -ih_dn0-il_dn0))*1e9'

* PULL-UP
.meas tran out_lo_start find v(outlo) at=890n
.meas tran out_hi_start find v(outhi) at=890n
.meas tran lvlshift_pullup_v param='min(out_lo_start, out_hi_start)'

.end
