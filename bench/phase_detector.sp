phase detector arbiter and sr latch
.include header.spice
.include cells.spice

.param period=250p launch=40p width=100p edge=15p
.csparam period={period}
.csparam launch={launch}
.csparam half={vdd/2}
.csparam vsupply={vdd}
.csparam ntrial=21

* trial gaps t(in_l) - t(in_h) at the sources, trial 0 only sets the starting state
.param gap0=-20p gap1=20p gap2=-20p gap3=10p gap4=-10p gap5=5p gap6=-5p
.param gap7=2p gap8=-2p gap9=1p gap10=-1p gap11=0.5p gap12=-0.5p
.param gap13=0.25p gap14=-0.25p gap15=-20p gap16=0.5p gap17=20p
.param gap18=-0.25p gap19=-2p gap20=20p

.subckt bench_inv in out vdd vss nn=2 np=3
Nn out in vss vss nmos_lvt l=20n nfin={nn} asej={nn*1.08e-15} adej={nn*1.08e-15} psej={nn*54e-9+80e-9} pdej={nn*54e-9+80e-9}
Np out in vdd vdd pmos_lvt l=20n nfin={np} asej={np*1.08e-15} adej={np*1.08e-15} psej={np*54e-9+80e-9} pdej={np*54e-9+80e-9}
.ends

* next stages of q or qb: deserializer tspc input, three dfe switch gates, wire
.subckt bench_load node vdd vss
Xtspc node tspc vdd vss bench_inv nn=2 np=2
Nswitch vss node vss vss nmos_lvt l=20n nfin=7 asej={7*1.08e-15} adej={7*1.08e-15} psej={7*54e-9+80e-9} pdej={7*54e-9+80e-9}
Cwire node vss {1f*cscale}
.ends

* supplies, the cell on its own source for power
Vbench vdd 0 {vdd}
Vcell vdd_cell 0 {vdd}

* in_h edges, one per period
Vh src_h 0 pulse(0 {vdd} {launch} {edge} {edge} {width} {period})

* in_l edges, one single pulse per trial in series
Vl0 src_l l1 pulse(0 {vdd} {launch+gap0} {edge} {edge} {width} 1)
Vl1 l1 l2 pulse(0 {vdd} {1*period+launch+gap1} {edge} {edge} {width} 1)
Vl2 l2 l3 pulse(0 {vdd} {2*period+launch+gap2} {edge} {edge} {width} 1)
Vl3 l3 l4 pulse(0 {vdd} {3*period+launch+gap3} {edge} {edge} {width} 1)
Vl4 l4 l5 pulse(0 {vdd} {4*period+launch+gap4} {edge} {edge} {width} 1)
Vl5 l5 l6 pulse(0 {vdd} {5*period+launch+gap5} {edge} {edge} {width} 1)
Vl6 l6 l7 pulse(0 {vdd} {6*period+launch+gap6} {edge} {edge} {width} 1)
Vl7 l7 l8 pulse(0 {vdd} {7*period+launch+gap7} {edge} {edge} {width} 1)
Vl8 l8 l9 pulse(0 {vdd} {8*period+launch+gap8} {edge} {edge} {width} 1)
Vl9 l9 l10 pulse(0 {vdd} {9*period+launch+gap9} {edge} {edge} {width} 1)
Vl10 l10 l11 pulse(0 {vdd} {10*period+launch+gap10} {edge} {edge} {width} 1)
Vl11 l11 l12 pulse(0 {vdd} {11*period+launch+gap11} {edge} {edge} {width} 1)
Vl12 l12 l13 pulse(0 {vdd} {12*period+launch+gap12} {edge} {edge} {width} 1)
Vl13 l13 l14 pulse(0 {vdd} {13*period+launch+gap13} {edge} {edge} {width} 1)
Vl14 l14 l15 pulse(0 {vdd} {14*period+launch+gap14} {edge} {edge} {width} 1)
Vl15 l15 l16 pulse(0 {vdd} {15*period+launch+gap15} {edge} {edge} {width} 1)
Vl16 l16 l17 pulse(0 {vdd} {16*period+launch+gap16} {edge} {edge} {width} 1)
Vl17 l17 l18 pulse(0 {vdd} {17*period+launch+gap17} {edge} {edge} {width} 1)
Vl18 l18 l19 pulse(0 {vdd} {18*period+launch+gap18} {edge} {edge} {width} 1)
Vl19 l19 l20 pulse(0 {vdd} {19*period+launch+gap19} {edge} {edge} {width} 1)
Vl20 l20 0 pulse(0 {vdd} {20*period+launch+gap20} {edge} {edge} {width} 1)

* drivers standing in for the dfe_delay outputs
Rh src_h gh {200*rscale}
Rl src_l gl {200*rscale}
Xh1 gh dh vdd 0 bench_inv nn=2 np=3
Xh2 dh in_h vdd 0 bench_inv nn=3 np=4
Xl1 gl dl vdd 0 bench_inv nn=2 np=3
Xl2 dl in_l vdd 0 bench_inv nn=3 np=4
Cin_h in_h 0 {0.5f*cscale}
Cin_l in_l 0 {0.5f*cscale}

Xpd in_h in_l q qb vdd_cell 0 phase_detector

Xload_q q vdd 0 bench_load
Xload_qb qb vdd 0 bench_load

.control
tran 0.25p 5.3n

let n = ntrial
let gaps = vector(n)
let delays = vector(n)
let flips = vector(n)
let good = 0
let trials = 0
let bad = 0
let k = 0
while k < n
  let t0 = k*period + launch - 30p
  let t1 = t0 + period
  meas tran th when v(in_h)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tl when v(in_l)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran q0 find v(q) at=$&t0 > /dev/null
  meas tran q1 find v(q) at=$&t1 > /dev/null
  meas tran qb1 find v(qb) at=$&t1 > /dev/null
  if (th < t0) | (tl < t0)
    echo "error: input edges of trial $&k not found"
  end
  let gaps[k] = tl - th
  let early = th
  let late = tl
  if tl < th
    let early = tl
    let late = th
  end
  let want = 0
  if tl > th
    let want = 1
  end
  let clean = 0
  if want = 1
    if (q1 > 1.6*half) & (qb1 < 0.4*half)
      let clean = 1
    end
  else
    if (q1 < 0.4*half) & (qb1 > 1.6*half)
      let clean = 1
    end
  end
  let delays[k] = -1e-9
  let flips[k] = 0
  if ((q0 - half)*(q1 - half) < 0) & (clean = 1) & (k > 0)
    meas tran tq when v(q)=$&half cross=1 from=$&early to=$&t1 > /dev/null
    meas tran tqb when v(qb)=$&half cross=1 from=$&early to=$&t1 > /dev/null
    if (tq < early) | (tqb < early)
      echo "error: output edges of trial $&k not found"
    end
    let settle = tq
    if tqb > tq
      let settle = tqb
    end
    let delays[k] = settle - late
    let flips[k] = 1
  end
  if k > 0
    let trials = trials + 1
    let good = good + clean
  end
  let gp = gaps[k]*1e12
  let dp = delays[k]*1e12
  if flips[k] = 1
    echo "trial $&k gap $&gp ps correct $&clean settled $&dp ps after the later edge"
  else
    echo "trial $&k gap $&gp ps correct $&clean no change"
  end
  let k = k + 1
end

* worst settling delay at each gap size
let delay2 = -1000
let delay20 = -1000
let k = 1
while k < n
  let size = abs(gaps[k])*1e12
  if (flips[k] = 1) & (abs(size - 2) < 0.2) & (delays[k]*1e12 > delay2)
    let delay2 = delays[k]*1e12
  end
  if (flips[k] = 1) & (abs(size - 20) < 0.5) & (delays[k]*1e12 > delay20)
    let delay20 = delays[k]*1e12
  end
  let k = k + 1
end

let tp0 = launch - 30p + period
let tp1 = tp0 + 20*period
meas tran icell avg i(vcell) from=$&tp0 to=$&tp1 > /dev/null
let power = -icell*vsupply*1e6

echo "pd_delay_ps_2 = $&delay2"
echo "pd_delay_ps_20 = $&delay20"
echo "pd_correct = $&good"
echo "pd_trials = $&trials"
echo "power_uw = $&power"
if (delay2 < -100) | (delay20 < -100)
  echo "error: no settled decision at 2 ps or 20 ps"
end
if good < trials
  echo "error: wrong or unsettled decision"
end

* offset: bisect the gap of trial 1 from both starting states
* each tran opens a new plot, so the search state is kept in shell variables
set offsum = 0
foreach start -20p 20p
  alterparam gap0 = $start
  set lo = -3e-12
  set hi = 3e-12
  repeat 12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam gap1 = $mid
    reset
    tran 0.25p 0.55n
    let ts = 2*period + launch - 30p
    meas tran qs find v(q) at=$&ts > /dev/null
    if qs > half
      set hi = $mid
    else
      set lo = $mid
    end
  end
  let flip = ($lo + $hi)/2*1e12
  echo "offset from a starting gap of $start: $&flip ps"
  let sum = $offsum + flip
  set offsum = "$&sum"
end
let offset = $offsum/2
echo "pd_offset_ps = $&offset"
.endc
.end
