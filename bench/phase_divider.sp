phase_divider: quadrature, duty cycle, reset release, ck1g position and power
.include header.spice
.include cells.spice
.csparam half={vdd/2}
.csparam supply={vdd}

.subckt bench_inverter a y vdd vss fins=2
nn y a vss vss nmos_lvt l=20n nfin={fins}
np y a vdd vdd pmos_lvt l=20n nfin={fins}
.ends

* next stages: track-and-hold switch pair, vtc and deserializer clock inputs, output registers
.subckt switch_load ph phb vtt vload vss
nn vtt ph held vss nmos_lvt l=20n nfin=12
np held phb vtt vload pmos_lvt l=20n nfin=12
chold held vss {3f*cscale}
* dc path for the held node, which floats while the divider is in reset
rleak held vtt 1meg
cwire ph vss {2f*cscale}
.ends

.subckt clock_load phb vload vss
nvn vtc phb vss vss nmos_lvt l=20n nfin=10
nvp vtc phb vload vload pmos_lvt l=20n nfin=7
ndn des phb vss vss nmos_lvt l=20n nfin=16
ndp des phb vload vload pmos_lvt l=20n nfin=12
cwire phb vss {2f*cscale}
.ends

.subckt word_clock_load ck1g vload vss
nn out ck1g vss vss nmos_lvt l=20n nfin=64
np out ck1g vload vload pmos_lvt l=20n nfin=48
cwire ck1g vss {4f*cscale}
.ends

* one divider with its own drivers and loads
.subckt bench_run psrc nsrc rsrc clk_p clk_n rst ph3 ph2 ph1 ph0 phb3 phb2 phb1 phb0 ck1g
+ vdut vdrv vtt vload vss
xp1 psrc pn vdrv vss bench_inverter fins=2
xp2 pn clk_p vdrv vss bench_inverter fins=6
xn1 nsrc nn vdrv vss bench_inverter fins=2
xn2 nn clk_n vdrv vss bench_inverter fins=6
xr1 rsrc rn vdrv vss bench_inverter fins=2
xr2 rn rst vdrv vss bench_inverter fins=6
xdut clk_p clk_n rst ph3 ph2 ph1 ph0 phb3 phb2 phb1 phb0 ck1g vdut vss phase_divider
xs0 ph0 phb0 vtt vload vss switch_load
xs1 ph1 phb1 vtt vload vss switch_load
xs2 ph2 phb2 vtt vload vss switch_load
xs3 ph3 phb3 vtt vload vss switch_load
xc0 phb0 vload vss clock_load
xc1 phb1 vload vss clock_load
xc2 phb2 vload vss clock_load
xc3 phb3 vload vss clock_load
xw ck1g vload vss word_clock_load
.ends

vdrv vdrv 0 {vdd}
vload vload 0 {vdd}
vtt vtt 0 0.35
vss vss 0 0
vduta vduta 0 {vdd}
vdutb vdutb 0 {vdd}

* 8 GHz, source edges cross mid-supply at 27.5 ps + n x 62.5 ps
vclkp psrc 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)
vclkn nsrc 0 pulse({vdd} 0 20p 15p 15p 47.5p 125p)

* release a lands 5 ps before a falling edge of clk_p, release b 5 ps after it
vrsta rsrca 0 pwl(0 {vdd} 452.5p {vdd} 467.5p 0)
vrstb rsrcb 0 pwl(0 {vdd} 462.5p {vdd} 477.5p 0)

xa psrc nsrc rsrca clk_pa clk_na rsta ph3a ph2a ph1a ph0a phb3a phb2a phb1a phb0a ck1ga
+ vduta vdrv vtt vload vss bench_run
xb psrc nsrc rsrcb clk_pb clk_nb rstb ph3b ph2b ph1b ph0b phb3b phb2b phb1b phb0b ck1gb
+ vdutb vdrv vtt vload vss bench_run

.control
* uic: the latch loops give no operating point at the cold corners
tran 0.5p 2.5n uic

let bad = 0
let ui = 62.5e-12
let settled = 1e-9
let vmid = $&half
let vtop = $&supply

* release: where rst fell against clk_p, falling edges up to the first ph0
let counts = vector(2)
let index = 0
foreach run a b
  unlet trst tedge tfirst tph0
  meas tran trst trig at=0 targ v(rst$run) val=$&vmid fall=1
  meas tran tedge trig at=0 targ v(clk_p$run) val=$&vmid fall=1 td=0.4n
  meas tran tfirst trig at=0 targ v(clk_p$run) val=$&vmid fall=1 td=$&trst
  meas tran tph0 trig at=0 targ v(ph0$run) val=$&vmid rise=1
  if tph0 < tfirst
    echo "error: ph0 of release $run rose before the first falling edge of clk_p"
    let bad = bad + 1
  end
  let lead = (tedge - trst) * 1e12
  echo "release $run: rst falls $&lead ps before the falling edge of clk_p"
  if abs(lead - 5 + 10 * index) > 1.5
    echo "error: release $run is not placed 5 ps from the clock edge"
    let bad = bad + 1
  end
  let window = tph0 - 2 * ui
  unlet tlaunch
  meas tran tlaunch trig at=0 targ v(clk_p$run) val=$&vmid rise=1 td=$&window
  let counts[$&index] = floor((tlaunch - tfirst) / (2 * ui)) + 1
  let index = index + 1

  * outputs at rest during reset: the counter's reset state, ph2 and ph3 high
  foreach node ph0 ph1 phb2 phb3 ck1g
    unlet level
    meas tran level max v($node$run) from=0.3n to=$&trst
    if level > 0.1 * vtop
      echo "error: $node of release $run is not low in reset"
      let bad = bad + 1
    end
  end
  foreach node ph2 ph3 phb0 phb1
    unlet level
    meas tran level min v($node$run) from=0.3n to=$&trst
    if level < 0.9 * vtop
      echo "error: $node of release $run is not high in reset"
      let bad = bad + 1
    end
  end

  * first pulse of every phase after the release at full width
  foreach node ph0 ph1 ph2 ph3
    unlet up down
    meas tran up trig at=0 targ v($node$run) val=$&vmid rise=1 td=$&trst
    meas tran down trig at=0 targ v($node$run) val=$&vmid fall=1 td=$&up
    if down - up < 1.6 * ui
      echo "error: the first $node pulse of release $run is a runt"
      let bad = bad + 1
    end
  end
end
let reset_cycles_a = counts[0]
let reset_cycles_b = counts[1]

* steady state, release a: rising edges of one cycle in phase order
meas tran t0 trig at=0 targ v(ph0a) val=$&vmid rise=1 td=$&settled
meas tran t1 trig at=0 targ v(ph1a) val=$&vmid rise=1 td=$&t0
meas tran t2 trig at=0 targ v(ph2a) val=$&vmid rise=1 td=$&t1
meas tran t3 trig at=0 targ v(ph3a) val=$&vmid rise=1 td=$&t2
meas tran t4 trig at=0 targ v(ph0a) val=$&vmid rise=1 td=$&t3
let spacing = vector(4)
let spacing[0] = t1 - t0
let spacing[1] = t2 - t1
let spacing[2] = t3 - t2
let spacing[3] = t4 - t3
let quad_err_ps = vecmax(abs(spacing - ui)) * 1e12
if t4 - t0 < 3.9 * ui
  echo "error: phase period is not 4 UI"
  let bad = bad + 1
end
if t4 - t0 > 4.1 * ui
  echo "error: phase period is not 4 UI"
  let bad = bad + 1
end

* high time of every phase and its complement
let worst = 0
foreach node ph0a ph1a ph2a ph3a phb0a phb1a phb2a phb3a
  unlet up down
  meas tran up trig at=0 targ v($node) val=$&vmid rise=1 td=$&settled
  meas tran down trig at=0 targ v($node) val=$&vmid fall=1 td=$&up
  let high_time = down - up
  if abs(high_time - 2 * ui) > worst
    let worst = abs(high_time - 2 * ui)
  end
end
let duty_err_ps = worst * 1e12

* clk_p to ph0: the clk_p rising edge within 2 UI before ph0
let window = t0 - 2 * ui
meas tran tclk trig at=0 targ v(clk_pa) val=$&vmid rise=1 td=$&window
let clk_to_ph_ps = (t0 - tclk) * 1e12

* ck1g against the ph1 edge before it
let early = settled - 0.25e-9
meas tran tck trig at=0 targ v(ck1ga) val=$&vmid rise=1 td=$&early
meas tran tckdown trig at=0 targ v(ck1ga) val=$&vmid fall=1 td=$&tck
meas tran tcknext trig at=0 targ v(ck1ga) val=$&vmid rise=1 td=$&tckdown
let window = tck - 4 * ui
meas tran tp1 trig at=0 targ v(ph1a) val=$&vmid rise=1 td=$&window
let ck1g_after_ph1_ps = (tck - tp1) * 1e12
if abs(tcknext - tck - 16 * ui) > 2e-12
  echo "error: ck1g period is not 1 ns"
  let bad = bad + 1
end
if abs(tckdown - tck - 8 * ui) > 4e-12
  echo "error: ck1g duty cycle is off by more than 4 ps"
  let bad = bad + 1
end
if ck1g_after_ph1_ps < 0
  echo "error: ck1g rises before ph1"
  let bad = bad + 1
end
if ck1g_after_ph1_ps > 62.5
  echo "error: ck1g rises after ph2"
  let bad = bad + 1
end

* supply of release a over one ck1g period
let window = t0 + 16 * ui
meas tran idut avg i(vduta) from=$&t0 to=$&window
let power_uw = -idut * vtop * 1e6

echo "quad_err_ps = $&quad_err_ps"
echo "duty_err_ps = $&duty_err_ps"
echo "clk_to_ph_ps = $&clk_to_ph_ps"
echo "reset_cycles_a = $&reset_cycles_a"
echo "reset_cycles_b = $&reset_cycles_b"
echo "ck1g_after_ph1_ps = $&ck1g_after_ph1_ps"
echo "power_uw = $&power_uw"
if bad > 0
  echo "error: $&bad checks of the phase divider failed"
end
.endc
.end
