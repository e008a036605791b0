dfe_delay behind the converter: shift per code, added delay and energy
.include header.spice
.include cells.spice
.csparam half={vdd/2}
.csparam supply={vdd}

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vblock vdd_block 0 pwl(0 0 100p {vdd})
vref vref 0 0.35

* 4 GHz phase and its complement through equal inverter drivers
vph phsrc 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vphb phbsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)
xd1 phsrc phn vdd 0 driver
xd2 phn ph vdd 0 driver
xd3 phbsrc phbn vdd 0 driver
xd4 phbn phb vdd 0 driver

* converter at trim 16 on a held input at vref
rdq vref dq {25*rscale}
xth dq ph phb held vdd 0 track_hold
xvtc held vref phb vdd 0 0 0 0 th tl vdd 0 vtc

* prev high in odd evaluations, changed 20 ps into the reset phase like the latch
vprev prevsrc 0 pulse(0 {vdd} 520p 20p 20p 230p 500p)
xp1 prevsrc prevn vdd 0 driver
xp2 prevn prev vdd 0 driver
xp3 prev prevb vdd 0 driver

* code c in evaluations 2c+1 and 2c+2
vcode0 code0 0 pulse(0 {vdd} 770p 20p 20p 480p 1000p)
vcode1 code1 0 pulse(0 {vdd} 1270p 20p 20p 980p 2000p)
vcode2 code2 0 pulse(0 {vdd} 2270p 20p 20p 2000p 4000p)

xdfe th tl prev prevb code2 code1 code0 dh dl vdd_block 0 dfe_delay
xpd dh dl q qb vdd 0 phase_detector

.subckt driver a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=6
n2 y a vdd vdd pmos_lvt l=20n nfin=6
.ends

.control
tran 1p 4.5n 0 2p
set failed = 0

* evaluation e starts on the rising phb edge of cycle e + 1
let start = vector(17)*0
let rise_h = vector(17)*0
let rise_l = vector(17)*0
let fall_h = vector(17)*0
let fall_l = vector(17)*0
let deficit = vector(17)*0
let quarter = $&half/2
foreach cycle 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let begin = $cycle*250p + 100p
  let edge = -1
  meas tran edge when v(phb)=$&half rise=1 td=$&begin > /dev/null
  if edge < $cycle*250p + 100p or edge > $cycle*250p + 150p
    echo "error: no evaluation edge in cycle $cycle"
    set failed = 1
  end
  let start[$cycle] = edge
  let found_h = -1
  let found_l = -1
  let first_h = -1
  let first_l = -1
  meas tran found_h when v(dh)=$&half rise=1 td=$&edge > /dev/null
  meas tran found_l when v(dl)=$&half rise=1 td=$&edge > /dev/null
  meas tran first_h when v(xdfe.first_h)=$&half fall=1 td=$&edge > /dev/null
  meas tran first_l when v(xdfe.first_l)=$&half fall=1 td=$&edge > /dev/null
  let level_h = -1
  let level_l = -1
  meas tran level_h find v(xdfe.first_h) when v(th)=$&quarter rise=1 td=$&edge > /dev/null
  meas tran level_l find v(xdfe.first_l) when v(tl)=$&quarter rise=1 td=$&edge > /dev/null
  let lower = level_h
  if level_l < level_h
    let lower = level_l
  end
  if lower < 0
    echo "error: no first node level in cycle $cycle"
    set failed = 1
  end
  let deficit[$cycle] = ($&supply - lower)*1e3
  let late = edge + 125p
  if found_h < edge or found_h > late or found_l < edge or found_l > late or first_h < edge or first_h > late or first_l < edge or first_l > late
    echo "error: an edge is missing in cycle $cycle"
    set failed = 1
  end
  let rise_h[$cycle] = (found_h - edge)*1e12
  let rise_l[$cycle] = (found_l - edge)*1e12
  let fall_h[$cycle] = (first_h - edge)*1e12
  let fall_l[$cycle] = (first_l - edge)*1e12
end

* shift per code: half the gap change between prev = 0 and prev = 1
let shift = vector(8)*0
let latest = vector(8)*0
foreach code 0 1 2 3 4 5 6 7
  let gap_low = rise_l[2*$code + 1] - rise_h[2*$code + 1]
  let gap_high = rise_l[2*$code + 2] - rise_h[2*$code + 2]
  let shift[$code] = (gap_low - gap_high)/2
  let value = shift[$code]
  echo "dfe_shift_ps_$code = $&value"
  let four = vector(4)
  let four[0] = rise_h[2*$code + 1]
  let four[1] = rise_l[2*$code + 1]
  let four[2] = rise_h[2*$code + 2]
  let four[3] = rise_l[2*$code + 2]
  let latest[$code] = vecmax(four)
end
let dfe_range = shift[7] - shift[0]
let steps = shift[1,7] - shift[0,6]
let min_step = vecmin(steps)
let latest_7 = latest[7]
let added_7 = latest[7] - latest[0]
echo "dfe_range_ps = $&dfe_range"
echo "dfe_min_step_ps = $&min_step"
echo "latest_edge_ps_7 = $&latest_7"
echo "added_delay_ps_7 = $&added_7"

* delay that code 7 adds to the path whose loads are off
let idle_h = rise_h[15] - rise_h[1]
let idle_l = rise_l[16] - rise_l[2]
let idle_first_h = fall_h[15] - fall_h[1]
let idle_first_l = fall_l[16] - fall_l[2]
echo "idle_added_ps_h = $&idle_h"
echo "idle_added_ps_l = $&idle_l"
echo "idle_added_first_ps_h = $&idle_first_h"
echo "idle_added_first_ps_l = $&idle_first_l"

* first nodes not yet reset when the converter's edges begin
let worst_deficit = vecmax(deficit)
echo "reset_deficit_mv = $&worst_deficit"

* delay of the cell at code 0, from the converter's edge to the output
let input_h = -1
let first_start = start[1]
meas tran input_h when v(th)=$&half rise=1 td=$&first_start > /dev/null
if input_h < start[1] or input_h > start[1] + 125p
  echo "error: no converter edge in cycle 1"
  set failed = 1
end
let cell_delay = rise_h[1] - (input_h - start[1])*1e12
let first_delay = fall_h[1] - (input_h - start[1])*1e12
echo "cell_delay_ps = $&cell_delay"
echo "first_node_delay_ps = $&first_delay"

* gate lines of the weight-4 loads after the select changes into the last evaluation
let prev_rise = -1
let prevb_fall = -1
let gate_h = -1
let gate_l = -1
meas tran prev_rise when v(prev)=$&half rise=1 td=3900p > /dev/null
meas tran prevb_fall when v(prevb)=$&half fall=1 td=3900p > /dev/null
meas tran gate_h when v(xdfe.gate_h2)=$&half fall=1 td=3900p > /dev/null
meas tran gate_l when v(xdfe.gate_l2)=$&half rise=1 td=3900p > /dev/null
if prev_rise < 3900p or prevb_fall < 3900p or gate_h < 3900p or gate_l < 3900p
  echo "error: the gate lines did not follow the select"
  set failed = 1
end
let gate_delay_h = (gate_h - prevb_fall)*1e12
let gate_delay_l = (gate_l - prev_rise)*1e12
echo "gate_delay_ps_h = $&gate_delay_h"
echo "gate_delay_ps_l = $&gate_delay_l"

meas tran current avg i(vblock) from=250p to=4250p > /dev/null
let power = -current*$&supply*1e6
echo "power_uw = $&power"

if $failed = 1
  echo "error: invalid measurement, see above"
end
.endc

.end
