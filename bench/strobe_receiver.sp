strobe receiver: delay, duty cycle, gating, wake and power
.include header.spice
.include cells.spice

.csparam half={vdd/2}
.csparam supply={vdd}

vdd vdd 0 {vdd}
vload vddl 0 {vdd}
vtt vtt 0 0.35

* strobe pair behind 50 ohm, pad termination and pad capacitance
vsp srcp 0 sin(0.35 0.112 8g 0 0 0)
vsn srcn 0 sin(0.35 0.112 8g 0 0 180)
rsp srcp dqs_p 50
rsn srcn dqs_n 50
rtp dqs_p vtt {50*rscale}
rtn dqs_n vtt {50*rscale}
cpp dqs_p 0 {150f*cscale}
cpn dqs_n 0 {150f*cscale}

* en rises at 1 ns with the gate already open, so that the wake shows at the outputs
ven ensrc 0 pwl(0 0 1n 0 1.02n {vdd})
ren ensrc en 1k

* gate closes for three cycles and reopens, sixteen times, each time 7.8125 ps later in the strobe cycle
vgate gatesrc 0 pwl(0 {vdd}
+ 3.000000n {vdd} 3.020000n 0 3.375000n 0 3.395000n {vdd}
+ 3.632812n {vdd} 3.652813n 0 4.007812n 0 4.027812n {vdd}
+ 4.265625n {vdd} 4.285625n 0 4.640625n 0 4.660625n {vdd}
+ 4.898438n {vdd} 4.918437n 0 5.273438n 0 5.293437n {vdd}
+ 5.531250n {vdd} 5.551250n 0 5.906250n 0 5.926250n {vdd}
+ 6.164062n {vdd} 6.184062n 0 6.539062n 0 6.559062n {vdd}
+ 6.796875n {vdd} 6.816875n 0 7.171875n 0 7.191875n {vdd}
+ 7.429688n {vdd} 7.449687n 0 7.804688n 0 7.824687n {vdd}
+ 8.062500n {vdd} 8.082500n 0 8.437500n 0 8.457500n {vdd}
+ 8.695312n {vdd} 8.715312n 0 9.070312n 0 9.090312n {vdd}
+ 9.328125n {vdd} 9.348125n 0 9.703125n 0 9.723125n {vdd}
+ 9.960938n {vdd} 9.980937n 0 10.335938n 0 10.355937n {vdd}
+ 10.593750n {vdd} 10.613750n 0 10.968750n 0 10.988750n {vdd}
+ 11.226562n {vdd} 11.246562n 0 11.601562n 0 11.621562n {vdd}
+ 11.859375n {vdd} 11.879375n 0 12.234375n 0 12.254375n {vdd}
+ 12.492188n {vdd} 12.512187n 0 12.867188n 0 12.887187n {vdd})
rgate gatesrc gate 1k

xdut dqs_p dqs_n en gate clk_p clk_n vdd 0 strobe_receiver

* deskew delay input stand-in, own supply
N1 load_p clk_p 0 0 nmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N2 load_p clk_p vddl vddl pmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N3 load_n clk_n 0 0 nmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N4 load_n clk_n vddl vddl pmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
cwp clk_p 0 {1f*cscale}
cwn clk_n 0 {1f*cscale}
clp load_p 0 {1f*cscale}
cln load_n 0 {1f*cscale}

.control
tran 0.25p 13.2n 0 0.25p
let period = 125e-12
let ten = 1e-9
let tsteady = 2e-9
let tclose = 3e-9
let bad = 0

* sleep power
meas tran isleep avg i(vdd) from=0.3n to=0.9n > /dev/null
let sleep_uw = -isleep * $&supply * 1e6

* power with the gate open, eight whole cycles
meas tran irun avg i(vdd) from=2n to=3n > /dev/null
let power_uw = -irun * $&supply * 1e6

* count the rising edges of clk_p
let high = v(clk_p) gt $&half
let points = length(high)
let steps = high[1,points-1] - high[0,points-2]
let risings = mean(steps gt 0) * length(steps)
if risings < 40
  echo "error: only $&risings rising edges on clk_p"
  let bad = 1
end

* no edge in sleep
meas tran tfirst when v(clk_p)=$&half rise=1 > /dev/null
if tfirst < ten
  echo "error: clk_p toggles in sleep"
  let bad = 1
end

* reference edge: the last one before the gate first closes
meas tran tref when v(clk_p)=$&half rise=last from=2n to=3n > /dev/null
meas tran tref_fall when v(clk_p)=$&half fall=1 from=$&tref > /dev/null
let wref = tref_fall - tref

* every edge: wake settling, runt pulses and steady duty cycle
let k = 1
let lastbad = 0
let widths = 0
let count = 0
let minhigh = 1
let minlow = 1
let tprevfall = 0
let maxpair = 0
while k < risings
  meas tran tr when v(clk_p)=$&half rise=$&k > /dev/null
  meas tran tf when v(clk_p)=$&half fall=$&k > /dev/null
  meas tran tnf when v(clk_n)=$&half fall=$&k > /dev/null
  meas tran tnr when v(clk_n)=$&half rise=$&k > /dev/null
  let width = tf - tr
  if tr < tref
    let grid = tr - tref + period * floor((tref - tr) / period + 0.5)
    if abs(grid) > 1e-12
      let lastbad = k
    end
    if abs(width - wref) > 1e-12
      let lastbad = k
    end
  end
  if tr > tsteady
    if tr < tclose
      let widths = widths + width
      let count = count + 1
    end
    if width < minhigh
      let minhigh = width
    end
    if tr - tprevfall < minlow
      let minlow = tr - tprevfall
    end
    if abs(tnf - tr) > maxpair
      let maxpair = abs(tnf - tr)
    end
    if abs(tnr - tf) > maxpair
      let maxpair = abs(tnr - tf)
    end
  end
  let tprevfall = tf
  let k = k + 1
end

let settled = lastbad + 1
meas tran tsettle when v(clk_p)=$&half rise=$&settled > /dev/null
meas tran tenable when v(en)=$&half rise=1 > /dev/null
let srx_wake_ps = (tsettle - tenable) * 1e12
if tsettle > tsteady
  echo "error: output not settled before the gating test"
  let bad = 1
end

let srx_duty_err_ps = (widths / count - period / 2) * 1e12
if count < 6
  echo "error: too few steady pulses"
  let bad = 1
end
if minhigh < 0.8 * period / 2
  echo "error: runt high pulse on clk_p"
  let bad = 1
end
if minlow < 0.8 * period / 2
  echo "error: runt low pulse on clk_p"
  let bad = 1
end
if maxpair > 5e-12
  echo "error: clk_n edge apart from its clk_p edge"
  let bad = 1
end

* insertion delay from the differential crossing at the pins
let strobe = v(dqs_p) - v(dqs_n)
let tfrom = tref - period
meas tran tstrobe when strobe=0 rise=1 from=$&tfrom > /dev/null
let srx_delay_ps = (tref - tstrobe) * 1e12
* the preceding crossing is the right one only while the delay stays under one period
if srx_delay_ps < 20
  echo "error: insertion delay outside the range this bench resolves"
  let bad = 1
end
if srx_delay_ps > 115
  echo "error: insertion delay outside the range this bench resolves"
  let bad = 1
end

* clk_n against clk_p
let tfrom = tref - 30e-12
meas tran tcn when v(clk_n)=$&half fall=1 from=$&tfrom > /dev/null
let srx_skew_ps = (tcn - tref) * 1e12

* gate openings: strobe rising crossings from the gate edge up to the first clk_p edge
let j = 1
let cmin = 100
let cmax = -1
while j <= 16
  meas tran tgate when v(gate)=$&half rise=$&j > /dev/null
  meas tran tgfall when v(gate)=$&half fall=$&j > /dev/null
  meas tran tclk when v(clk_p)=$&half rise=1 from=$&tgate > /dev/null
  meas tran tcross when strobe=0 rise=1 from=$&tgate > /dev/null
  let cycles = 0
  if tcross <= tclk
    let cycles = floor((tclk - tcross) / period) + 1
  end
  if cycles < cmin
    let cmin = cycles
  end
  if cycles > cmax
    let cmax = cycles
  end
  let tquiet = tgfall + 2 * period
  let tquiet_end = tgate - 10e-12
  meas tran pmax max v(clk_p) from=$&tquiet to=$&tquiet_end > /dev/null
  meas tran nmin min v(clk_n) from=$&tquiet to=$&tquiet_end > /dev/null
  if pmax > 0.2 * $&supply
    echo "error: clk_p moves while the gate is closed"
    let bad = 1
  end
  if nmin < 0.8 * $&supply
    echo "error: clk_n moves while the gate is closed"
    let bad = 1
  end
  let j = j + 1
end
let srx_gate_cycles_min = cmin
let srx_gate_cycles_max = cmax

echo "srx_delay_ps = $&srx_delay_ps"
echo "srx_duty_err_ps = $&srx_duty_err_ps"
echo "srx_skew_ps = $&srx_skew_ps"
echo "srx_gate_cycles_min = $&srx_gate_cycles_min"
echo "srx_gate_cycles_max = $&srx_gate_cycles_max"
echo "srx_wake_ps = $&srx_wake_ps"
echo "power_uw = $&power_uw"
echo "sleep_uw = $&sleep_uw"
if bad > 0
  echo "error: strobe receiver check failed"
end
.endc
.end
