strongarm decisions, clock-to-output delay and noise estimate
* ------------------------------------------------------------------------------
* strongarm.sp    StrongARM decisions, delay and noise estimate
* ------------------------------------------------------------------------------
.include build/dev/header_tt.spice
.include cells/strongarm.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vsup  vdd   0     {vdd}
vclk  clks  0     pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk  clks  clk   50

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* One case a cycle, changed at the falling clock edge. The cycles alternate in
* sign so that every decision moves the outputs. Cycle 0 is a warm-up at -10 mV.
*             cycle     0       1        2        3        4       5
*             in-ref  -10m    +1m      -1m      +10m     +4m-5m  +6m-5m
vinp  ps    0     pwl(0 0.895  20n 0.895  21n 0.9005  40n 0.9005  41n 0.8995
+                     60n 0.8995  61n 0.905  80n 0.905  81n 0.902  100n 0.902
+                     101n 0.903)
vinn  ns    0     pwl(0 0.905  20n 0.905  21n 0.8995  40n 0.8995  41n 0.9005
+                     60n 0.9005  61n 0.895  80n 0.895  81n 0.898  100n 0.898
+                     101n 0.897)
vrfp  rps   0     pwl(0 0.9  80n 0.9  81n 0.9025)
vrfn  rns   0     pwl(0 0.9  80n 0.9  81n 0.8975)
* detector and reference ladders drive the inputs through a few kohm
rinp  ps    inp   2k
rinn  ns    inn   2k
rrfp  rps   refp  2k
rrfn  rns   refn  2k

* ------------------------------------------------------------------------------
* Comparator and controller inputs
* ------------------------------------------------------------------------------
xcmp  clk inp inn refp refn outp outn vdd 0 strongarm
xlpp  lp    outp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlpn  lp    outp  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnp  ln    outn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlnn  ln    outn  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Noise replica
* ------------------------------------------------------------------------------
* The input pairs and tails of the cell, tails on, drains held at 1.55 V
* (half way through integration) by inductors that are open for AC.
vnp   np    0     dc 0.9 ac 1
vnn   nn    0     0.9
xnin1 nxn   np    nts 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1
xnin2 nxp   nn    nts 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1
xnrf1 nxn   nn    ntr 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1
xnrf2 nxp   nn    ntr 0 sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=11.3 ps=14.1
xnts  nts   vdd   0   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntr  ntr   vdd   0   0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vnd   nd    0     1.55
lnxn  nd    nxn   1e3
lnxp  nd    nxp   1e3

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(xcmp.on)
tran 20p 120n
let half = v(vdd)[0]/2
let low = v(vdd)[0]-0.5

* ------------------------------------------------------------------------------
* Decisions and delay
* ------------------------------------------------------------------------------
* The delay is the later of the two output edges, worst over the five cases.
let delay = 0
let counted = 0
foreach k 1 2 3 4 5
  let edge = 10e-9 + 20e-9*$k
  let look = edge - 1e-9
  let sample = edge + 9e-9
  let level = -1
  meas tran level find v(outp) at=$&sample
  if level ge 0
    let decision = level gt half
    echo "decision_$k = $&decision"
  end
  let rise_p = -1
  let rise_n = -1
  meas tran rise_p trig v(clk) val=$&half rise=1 td=$&look targ v(outp) val=$&half cross=1 td=$&look
  meas tran rise_n trig v(clk) val=$&half rise=1 td=$&look targ v(outn) val=$&half cross=1 td=$&look
  if rise_p gt 0 & rise_n gt 0 & rise_p lt 9e-9 & rise_n lt 9e-9
    let counted = counted + 1
    if rise_p gt delay
      let delay = rise_p
    end
    if rise_n gt delay
      let delay = rise_n
    end
  end
end
if counted = 5
  let delay_ps = delay/1e-12
  echo "delay_ps = $&delay_ps"
end

* ------------------------------------------------------------------------------
* Noise estimate
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate from .noise:
* the white input-referred density of both pairs, integrated over the time the
* 1 mV case takes to pull on down by 0.5 V, where the PMOS pair takes over and
* the inputs stop mattering (noise bandwidth 1/(2*Tint)).
let tint = -1
meas tran tint trig v(clk) val=$&half rise=1 td=29n targ v(xcmp.on) val=$&low fall=1 td=29n
let density = -1
delete all
noise v(nxn,nxp) vnp dec 10 1meg 10g
let density = noise1.inoise_spectrum[25]
if density gt 0 & tran1.tint gt 0
  let noise_uv = density/sqrt(2*tran1.tint)/1e-6
  echo "noise_uv = $&noise_uv"
end
.endc
.end
