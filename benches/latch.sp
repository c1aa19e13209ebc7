papwake_latch: decisions, CLK-to-Q delay and kick on a held INN over three common modes
.option num_threads=1
.csparam vdd_value={vdd}
.csparam vdd_logic_value={vdd_logic}

* Common modes of GATE and AOUT. The top one sits a pfet VSG of 0.53 V below
* VDDA, or at 1.45 V where the supply allows more.
.param cm1=0.45 cm2=0.9 cm3={min(1.45, vdd-0.53)}

* SUPPLIES
vlatch1 vdda1 0 {vdd}
vlatch2 vdda2 0 {vdd}
vlatch3 vdda3 0 {vdd}
vshift vdda 0 {vdd}
vlogic vlog 0 {vdd_logic}
vdriver vdrv 0 {vdd_logic}

* STROBE FROM THE ENGINE'S DOMAIN
vstrobe strobe 0 pulse(0 {vdd_logic} 1u 1n 1n 249n 1u)
xdp1 strobem strobe vdrv vdrv sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 strobem strobe 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp2 strobed strobem vdrv vdrv sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 strobed strobem 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Differences of +1, -1, +0.2, -0.2, -0.2, +0.2, +1, -0.2, +0.2, -1 mV,
* one per strobe, changed in the middle of each reset phase.
.subckt inputs inp inn ps ns vdda cm=0.9
vp ps 0 pwl(0 {cm+1m} 1.6u {cm+1m} 1.61u {cm-1m} 2.6u {cm-1m} 2.61u {cm+0.2m}
+ 3.6u {cm+0.2m} 3.61u {cm-0.2m} 4.6u {cm-0.2m} 4.61u {cm-0.2m} 5.6u {cm-0.2m} 5.61u {cm+0.2m}
+ 6.6u {cm+0.2m} 6.61u {cm+1m} 7.6u {cm+1m} 7.61u {cm-0.2m} 8.6u {cm-0.2m} 8.61u {cm+0.2m}
+ 9.6u {cm+0.2m} 9.61u {cm-1m})
rp ps inp 10k
vn ns 0 {cm}
rn ns inn 1meg
xh1 inn vdda sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xh2 inn vdda sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
.ends

.subckt gate_load y vp
xp z y vp vp sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn z y 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* ONE LATCH PER COMMON MODE
xs1 inp1 inn1 ps1 ns1 vdda1 inputs cm={cm1}
xclk1 vlog vdda 0 strobed clk1 papwake_lvlshift
xl1 vdda1 0 inp1 inn1 clk1 q1 papwake_latch
xq1 vdda vlog 0 q1 qlogic1 papwake_lvlshift
xg1 qlogic1 vlog gate_load

xs2 inp2 inn2 ps2 ns2 vdda2 inputs cm={cm2}
xclk2 vlog vdda 0 strobed clk2 papwake_lvlshift
xl2 vdda2 0 inp2 inn2 clk2 q2 papwake_latch
xq2 vdda vlog 0 q2 qlogic2 papwake_lvlshift
xg2 qlogic2 vlog gate_load

xs3 inp3 inn3 ps3 ns3 vdda3 inputs cm={cm3}
xclk3 vlog vdda 0 strobed clk3 papwake_lvlshift
xl3 vdda3 0 inp3 inn3 clk3 q3 papwake_latch
xq3 vdda vlog 0 q3 qlogic3 papwake_lvlshift
xg3 qlogic3 vlog gate_load

.control
set num_threads=1
save v(clk1) v(clk2) v(clk3) v(q1) v(q2) v(q3) v(qlogic1) v(qlogic2) v(qlogic3)
+ v(inn1) v(inn2) v(inn3) v(ps1) v(ps2) v(ps3) v(ns1) v(ns2) v(ns3)
+ i(vlatch1) i(vlatch2) i(vlatch3)
tran 0.1n 11u
linearize v(clk1) v(clk2) v(clk3) v(q1) v(q2) v(q3) v(qlogic1) v(qlogic2) v(qlogic3)
+ v(inn1) v(inn2) v(inn3) v(ps1) v(ps2) v(ps3) v(ns1) v(ns2) v(ns3)
+ i(vlatch1) i(vlatch2) i(vlatch3)

* Samples come from the uniform copy by index. ngspice returns 0 for an index
* past the end, so every late sample is checked against the last point.
let step = time[1] - time[0]
let last = length(time) - 1
let half = vdd_value/2
let half_logic = vdd_logic_value/2
let errors = 0
let delay = 0
let kick = 0
let kick_peak = 0
let idle_decided = 0
let idle_reset = 0

let i = 1
while i le 3
  let qprev = -1
  let k = 0
  while k lt 10

    * CLK rise at the latch pin
    let n = floor((1u + k*1u)/step)
    let limit = n + floor(20n/step)
    let going = v(clk$&i)[n] lt half
    while going
      let n = n + 1
      let going = (v(clk$&i)[n] lt half) and (n lt limit)
    end
    if n ge limit
      let errors = errors + 1
      echo strobe $&k at common mode $&i: CLK never rose
    end
    let rise = n

    * expected decision from the sources
    let before = rise - floor(5n/step)
    let expect = v(ps$&i)[before] gt v(ns$&i)[before]

    * Q valid 50 ns after CLK, still right when the engine reads it
    * 245 ns after, and held through reset until the next strobe
    let at50 = rise + floor(50n/step)
    let at245 = rise + floor(245n/step)
    let athold = rise + floor(990n/step)
    if athold gt last
      let errors = errors + 1
      echo strobe $&k at common mode $&i: run ended early
    end
    let wrong = (v(q$&i)[at50] gt half) ne expect
    let wrong = wrong or ((v(q$&i)[at245] gt half) ne expect)
    let wrong = wrong or ((v(q$&i)[athold] gt half) ne expect)
    let wrong = wrong or ((v(qlogic$&i)[at245] gt half_logic) ne expect)
    if wrong
      let errors = errors + 1
      echo strobe $&k at common mode $&i: wrong decision
    end

    * CLK-to-Q delay where Q has to change
    let toggles = (qprev ge 0) and (expect ne qprev)
    if toggles
      let n = rise
      let limit = rise + floor(250n/step)
      let going = (v(q$&i)[n] gt half) ne expect
      while going
        let n = n + 1
        let going = ((v(q$&i)[n] gt half) ne expect) and (n lt limit)
      end
      let this_delay = (n - rise)*step
      if this_delay gt delay
        let delay = this_delay
      end
    end
    let qprev = expect

    * step left on the held INN, and its peak during the strobe
    let after = rise + floor(270n/step)
    let held = v(inn$&i)[before]
    let this_kick = abs(v(inn$&i)[after] - held)
    if this_kick gt kick
      let kick = this_kick
    end
    let window = v(inn$&i)[before,after]
    let this_peak = vecmax(window) - held
    let this_dip = held - vecmin(window)
    if this_dip gt this_peak
      let this_peak = this_dip
    end
    if this_peak gt kick_peak
      let kick_peak = this_peak
    end

    * supply current after the decision and late in reset
    let settled = i(vlatch$&i)[rise + floor(150n/step), rise + floor(240n/step)]
    let this_idle = -mean(settled)
    if this_idle gt idle_decided
      let idle_decided = this_idle
    end
    if k lt 9
      let resting = i(vlatch$&i)[rise + floor(800n/step), rise + floor(950n/step)]
      let this_idle = -mean(resting)
      if this_idle gt idle_reset
        let idle_reset = this_idle
      end
    end

    let k = k + 1
  end
  let i = i + 1
end

let latch_delay_ns = delay*1e9
let latch_kick_mv = kick*1e3
let latch_kick_peak_mv = kick_peak*1e3
let latch_reset_na = idle_reset*1e9
let latch_decided_na = idle_decided*1e9
echo latch_errors = $&errors
echo latch_delay_ns = $&latch_delay_ns
echo latch_kick_mv = $&latch_kick_mv
echo latch_kick_peak_mv = $&latch_kick_peak_mv
echo latch_reset_na = $&latch_reset_na
echo latch_decided_na = $&latch_decided_na
.endc
.end
