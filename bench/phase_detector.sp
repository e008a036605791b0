phase detector behind dfe_delay with its next stages as loads
.include header.spice
.include cells.spice

* times at the phase detector's pins, from the evaluation edge of each period
* fall=280p lets the inputs return low 30 ps into the next evaluation, as late as the converter does
.param period=250p start=50p launch=90p strong=30p fall=280p edge=30p
.param rise_h=20p rise_l=20p fall_h=20p fall_l=20p
.csparam period={period}
.csparam start={start}
.csparam launch={launch}
.csparam strong={strong}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam ntrial=21
.csparam tstep=0.5p

* gap t(in_l) - t(in_h) of each trial: a strong decision ahead of each small gap
.param gap0=-30p gap1=30p gap2=-1p gap3=30p gap4=-0.25p gap5=-30p gap6=1p
.param gap7=-30p gap8=0.25p gap9=30p gap10=1p gap11=-30p gap12=-1p
.param gap13=30p gap14=0.25p gap15=-30p gap16=-0.25p gap17=30p gap18=-0.5p
.param gap19=-30p gap20=0.5p

* one source pulse per trial and input, in series, shifted by the driver's delays
.subckt bench_pulse a b index=0 sign=1 gap=0 lag=0 drop=0
.param rise50={start + index*period + launch + sign*gap/2 - lag}
.param fall50={start + index*period + fall - drop}
v1 a b pulse(0 {vdd} {rise50 - edge/2} {edge} {edge} {fall50 - rise50 - edge} 1)
.ends

xh0 sh h1 bench_pulse index=0 sign=-1 gap={gap0} lag={rise_h} drop={fall_h}
xh1 h1 h2 bench_pulse index=1 sign=-1 gap={gap1} lag={rise_h} drop={fall_h}
xh2 h2 h3 bench_pulse index=2 sign=-1 gap={gap2} lag={rise_h} drop={fall_h}
xh3 h3 h4 bench_pulse index=3 sign=-1 gap={gap3} lag={rise_h} drop={fall_h}
xh4 h4 h5 bench_pulse index=4 sign=-1 gap={gap4} lag={rise_h} drop={fall_h}
xh5 h5 h6 bench_pulse index=5 sign=-1 gap={gap5} lag={rise_h} drop={fall_h}
xh6 h6 h7 bench_pulse index=6 sign=-1 gap={gap6} lag={rise_h} drop={fall_h}
xh7 h7 h8 bench_pulse index=7 sign=-1 gap={gap7} lag={rise_h} drop={fall_h}
xh8 h8 h9 bench_pulse index=8 sign=-1 gap={gap8} lag={rise_h} drop={fall_h}
xh9 h9 h10 bench_pulse index=9 sign=-1 gap={gap9} lag={rise_h} drop={fall_h}
xh10 h10 h11 bench_pulse index=10 sign=-1 gap={gap10} lag={rise_h} drop={fall_h}
xh11 h11 h12 bench_pulse index=11 sign=-1 gap={gap11} lag={rise_h} drop={fall_h}
xh12 h12 h13 bench_pulse index=12 sign=-1 gap={gap12} lag={rise_h} drop={fall_h}
xh13 h13 h14 bench_pulse index=13 sign=-1 gap={gap13} lag={rise_h} drop={fall_h}
xh14 h14 h15 bench_pulse index=14 sign=-1 gap={gap14} lag={rise_h} drop={fall_h}
xh15 h15 h16 bench_pulse index=15 sign=-1 gap={gap15} lag={rise_h} drop={fall_h}
xh16 h16 h17 bench_pulse index=16 sign=-1 gap={gap16} lag={rise_h} drop={fall_h}
xh17 h17 h18 bench_pulse index=17 sign=-1 gap={gap17} lag={rise_h} drop={fall_h}
xh18 h18 h19 bench_pulse index=18 sign=-1 gap={gap18} lag={rise_h} drop={fall_h}
xh19 h19 h20 bench_pulse index=19 sign=-1 gap={gap19} lag={rise_h} drop={fall_h}
xh20 h20 0 bench_pulse index=20 sign=-1 gap={gap20} lag={rise_h} drop={fall_h}

xl0 sl l1 bench_pulse index=0 sign=1 gap={gap0} lag={rise_l} drop={fall_l}
xl1 l1 l2 bench_pulse index=1 sign=1 gap={gap1} lag={rise_l} drop={fall_l}
xl2 l2 l3 bench_pulse index=2 sign=1 gap={gap2} lag={rise_l} drop={fall_l}
xl3 l3 l4 bench_pulse index=3 sign=1 gap={gap3} lag={rise_l} drop={fall_l}
xl4 l4 l5 bench_pulse index=4 sign=1 gap={gap4} lag={rise_l} drop={fall_l}
xl5 l5 l6 bench_pulse index=5 sign=1 gap={gap5} lag={rise_l} drop={fall_l}
xl6 l6 l7 bench_pulse index=6 sign=1 gap={gap6} lag={rise_l} drop={fall_l}
xl7 l7 l8 bench_pulse index=7 sign=1 gap={gap7} lag={rise_l} drop={fall_l}
xl8 l8 l9 bench_pulse index=8 sign=1 gap={gap8} lag={rise_l} drop={fall_l}
xl9 l9 l10 bench_pulse index=9 sign=1 gap={gap9} lag={rise_l} drop={fall_l}
xl10 l10 l11 bench_pulse index=10 sign=1 gap={gap10} lag={rise_l} drop={fall_l}
xl11 l11 l12 bench_pulse index=11 sign=1 gap={gap11} lag={rise_l} drop={fall_l}
xl12 l12 l13 bench_pulse index=12 sign=1 gap={gap12} lag={rise_l} drop={fall_l}
xl13 l13 l14 bench_pulse index=13 sign=1 gap={gap13} lag={rise_l} drop={fall_l}
xl14 l14 l15 bench_pulse index=14 sign=1 gap={gap14} lag={rise_l} drop={fall_l}
xl15 l15 l16 bench_pulse index=15 sign=1 gap={gap15} lag={rise_l} drop={fall_l}
xl16 l16 l17 bench_pulse index=16 sign=1 gap={gap16} lag={rise_l} drop={fall_l}
xl17 l17 l18 bench_pulse index=17 sign=1 gap={gap17} lag={rise_l} drop={fall_l}
xl18 l18 l19 bench_pulse index=18 sign=1 gap={gap18} lag={rise_l} drop={fall_l}
xl19 l19 l20 bench_pulse index=19 sign=1 gap={gap19} lag={rise_l} drop={fall_l}
xl20 l20 0 bench_pulse index=20 sign=1 gap={gap20} lag={rise_l} drop={fall_l}

* supplies, the cell on its own source for power
vbench vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
vcode vcode 0 {vdd}

* dfe_delay at code 0 as the driver of both inputs
xdrive sh sl 0 vdd 0 0 0 in_h in_l vdd 0 dfe_delay

xpd in_h in_l q qb vdd_cell 0 phase_detector

* next stages: the deserializer's clocked input stage and the next slice's dfe select at code 7
vph phsrc 0 pulse(0 {vdd} {start - 10p} 15p 15p 110p {period})
xc1 phsrc phn vdd 0 bench_clock
xc2 phn phb vdd 0 bench_clock
xcapture q phb vdd 0 bench_capture
xnext 0 0 q qb vcode vcode vcode nh nl vdd 0 dfe_delay

* first two tspc stages of the deserializer, devices and wire loads as in the cell
.subckt bench_capture d clk vdd vss
N1 px d vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
N2 x clk px vdd pmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
N3 x d vss vss nmos_lvt l=20n nfin=2 asej={2*1.08e-15} adej={2*1.08e-15} psej={2*54e-9+80e-9} pdej={2*54e-9+80e-9}
N4 y clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.08e-15} adej={1*1.08e-15} psej={1*54e-9+80e-9} pdej={1*54e-9+80e-9}
N5 y x ny vss nmos_lvt l=20n nfin=3 asej={3*1.08e-15} adej={3*1.08e-15} psej={3*54e-9+80e-9} pdej={3*54e-9+80e-9}
N6 ny clk vss vss nmos_lvt l=20n nfin=3 asej={3*1.08e-15} adej={3*1.08e-15} psej={3*54e-9+80e-9} pdej={3*54e-9+80e-9}
Cwire_d d vss {cwire*cscale}
Cwire_px px vss {cwire*cscale}
Cwire_x x vss {cwire*cscale}
Cwire_y y vss {cwire*cscale}
Cwire_ny ny vss {cwire*cscale}
.ends

.subckt bench_clock a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
set failed = 0

* driver delays of each input from one strong decision in each direction
tran $&tstep 0.6n
let rise_time = 0
foreach pin h l
  let rise_sum = 0
  let fall_sum = 0
  foreach trial 0 1
    let t0 = start + $trial*period
    let t1 = t0 + period
    let t2 = t1 + period
    let source_edge = -1
    let pin_edge = -1
    meas tran source_edge when v(s$pin)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
    meas tran pin_edge when v(in_$pin)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
    let rise_sum = rise_sum + pin_edge - source_edge
    let risen = source_edge
    let source_edge = -1
    let pin_edge = -1
    meas tran source_edge when v(s$pin)=$&half fall=1 from=$&risen to=$&t2 > /dev/null
    meas tran pin_edge when v(in_$pin)=$&half fall=1 from=$&risen to=$&t2 > /dev/null
    let fall_sum = fall_sum + pin_edge - source_edge
    let low = -1
    let high = -1
    let lowv = 0.1*supply
    let highv = 0.9*supply
    meas tran low when v(in_$pin)=$&lowv rise=1 from=$&t0 to=$&t1 > /dev/null
    meas tran high when v(in_$pin)=$&highv rise=1 from=$&t0 to=$&t1 > /dev/null
    if high - low > rise_time
      let rise_time = high - low
    end
  end
  let rise_$pin = rise_sum/2
  let fall_$pin = fall_sum/2
end
let rt = rise_time*1e12
let rp = (rise_h + rise_l)/2*1e12
let fp = (fall_h + fall_l)/2*1e12
echo "input_rise_ps = $&rt"
echo "driver_rise_delay_ps = $&rp"
echo "driver_fall_delay_ps = $&fp"
alterparam rise_h = $&rise_h
alterparam rise_l = $&rise_l
alterparam fall_h = $&fall_h
alterparam fall_l = $&fall_l

* one sequence of trials with the inputs falling late
reset
tran $&tstep 5.4n
let n = ntrial
let gaps = vector(n)
* kind of each trial: 1 strong, 2 a 1 ps gap, 3 a 0.25 ps gap, 4 a 0.5 ps gap
compose kinds values 1 1 2 1 3 1 2 1 3 1 2 1 2 1 3 1 3 1 4 1 4
let vlow = 0.1*supply
let vhigh = 0.9*supply
let delay_q = -1
let delay_qb = -1
let resolve1 = -1
let resolve025 = -1
let misses = 0
let glitches = 0
let late_fall = -1
let previous = 0
let k = 0
while k < n
  let t0 = start + k*period
  let t1 = t0 + period
  let th = -1
  let tl = -1
  meas tran th when v(in_h)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tl when v(in_l)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
  if (th < t0) | (tl < t0)
    echo "error: input edges of trial $&k not found"
    set failed = 1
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
  let tc = t0 + 125p
  let qc = -1
  let qbc = -1
  meas tran qc find v(q) at=$&tc > /dev/null
  meas tran qbc find v(qb) at=$&tc > /dev/null
  let got = 0
  if qc > qbc
    let got = 1
  end
  let settled = 0
  if ((got = 1) & (qc > vhigh) & (qbc < vlow)) | ((got = 0) & (qc < vlow) & (qbc > vhigh))
    let settled = 1
  end
  let kind = kinds[k]
  let gp = gaps[k]*1e12
  let tf = t1 + launch - strong/2 - 5p
  let qf = -1
  let qbf = -1
  meas tran qf find v(q) at=$&tf > /dev/null
  meas tran qbf find v(qb) at=$&tf > /dev/null
  let final = 0
  if qf > qbf
    let final = 1
  end
  if k > 0
    if (abs(got - want) > 0.5) | (settled = 0)
      let misses = misses + 1
      echo "trial $&k gap $&gp ps decided $&got at the capture edge, settled $&settled"
    end
    if abs(final - previous) > 0.5
      let tq = -1
      let tqb = -1
      let sq = -1
      let sqb = -1
      meas tran tq when v(q)=$&half cross=1 from=$&early to=$&tf > /dev/null
      meas tran tqb when v(qb)=$&half cross=1 from=$&early to=$&tf > /dev/null
      if final = 1
        meas tran sq when v(q)=$&vhigh rise=1 from=$&early to=$&tf > /dev/null
        meas tran sqb when v(qb)=$&vlow fall=1 from=$&early to=$&tf > /dev/null
      else
        meas tran sq when v(q)=$&vlow fall=1 from=$&early to=$&tf > /dev/null
        meas tran sqb when v(qb)=$&vhigh rise=1 from=$&early to=$&tf > /dev/null
      end
      if (tq < early) | (tqb < early) | (sq < early) | (sqb < early)
        echo "error: output edges of trial $&k not found"
        set failed = 1
      end
      let settle = sq
      if sqb > sq
        let settle = sqb
      end
      let dq = (tq - early)*1e12
      let dqb = (tqb - early)*1e12
      let res = (settle - late)*1e12
      echo "trial $&k gap $&gp ps q $&dq ps qb $&dqb ps from the earlier edge, settled $&res ps after the later edge"
      if (kind = 1) & (dq > delay_q)
        let delay_q = dq
      end
      if (kind = 1) & (dqb > delay_qb)
        let delay_qb = dqb
      end
      if (kind = 2) & (res > resolve1)
        let resolve1 = res
      end
      if (kind = 3) & (res > resolve025)
        let resolve025 = res
      end
    end
  end

  * the decision must hold through the reset phase until the next edges
  let w0 = late + 60p
  let qmin = -1
  let qmax = -1
  meas tran qmin min v(q) from=$&w0 to=$&tf > /dev/null
  meas tran qmax max v(q) from=$&w0 to=$&tf > /dev/null
  if ((final = 1) & (qmin < vhigh)) | ((final = 0) & (qmax > vlow))
    let glitches = glitches + 1
    echo "trial $&k: q away from its level between 60 ps after the later edge and the next trial"
  end
  let fl = -1
  meas tran fl when v(in_h)=$&half fall=1 from=$&late to=$&tf > /dev/null
  if fl - t1 > late_fall
    let late_fall = fl - t1
  end
  let previous = final
  let k = k + 1
end

let tp0 = start + period
let tp1 = start + 21*period
let icell = 0
meas tran icell avg i(vcell) from=$&tp0 to=$&tp1 > /dev/null
let power = -icell*supply*1e6
let lf = late_fall*1e12

echo "input_fall_ps = $&lf"
echo "pd_delay_q_ps = $&delay_q"
echo "pd_delay_qb_ps = $&delay_qb"
echo "pd_resolve_1ps_ps = $&resolve1"
echo "pd_resolve_025ps_ps = $&resolve025"
echo "pd_capture_misses = $&misses"
echo "pd_glitches = $&glitches"
echo "power_uw = $&power"
if (delay_q < 0) | (delay_qb < 0) | (resolve1 < 0) | (resolve025 < 0)
  echo "error: a strong or small decision never changed q"
  set failed = 1
end

* decision threshold after a strong 1 and a strong 0, inputs falling late and early
* each tran opens a new plot, so the search state is kept in shell variables
set memory = 0
foreach fallat 280e-12 150e-12
  alterparam fall = $fallat
  foreach side 1 0
    let strongest = 30e-12
    if $side = 0
      let strongest = -30e-12
    end
    alterparam gap0 = $&strongest
    set lo = -6e-12
    set hi = 6e-12
    repeat 10
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alterparam gap1 = $mid
      reset
      tran $&tstep 0.55n
      let t0 = start + period
      * read 150 ps after the edges, because a gap near the threshold resolves late and an
      * earlier read would see q still holding the strong decision
      let ts = t0 + 240p
      let qs = -1
      let qbs = -1
      meas tran qs find v(q) at=$&ts > /dev/null
      meas tran qbs find v(qb) at=$&ts > /dev/null
      if qs > qbs
        set hi = $mid
      else
        set lo = $mid
      end
    end
    if ($lo < -5.9e-12) | ($hi > 5.9e-12)
      echo "error: the decision after a strong $side does not change within 6 ps"
      set failed = 1
    end
    let th = -1
    let tl = -1
    let t1 = t0 + period
    meas tran th when v(in_h)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
    meas tran tl when v(in_l)=$&half rise=1 from=$&t0 to=$&t1 > /dev/null
    let flip = (($lo + $hi)/2 + (tl - th - $mid))*1e12
    if $fallat > 200e-12
      echo "pd_flip_ps_late_after_$side = $&flip"
    else
      echo "pd_flip_ps_early_after_$side = $&flip"
    end
    set flip$side = "$&flip"
  end
  let difference = abs($flip1 - $flip0)
  if difference > $memory
    set memory = "$&difference"
  end
end
echo "pd_memory_ps = $memory"
if $failed = 1
  echo "error: phase detector measurement incomplete"
end
.endc
.end
