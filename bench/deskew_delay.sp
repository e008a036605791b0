deskew_delay: delay, range and step over the 64 codes, duty cycle, power
.include header.spice
.include cells.spice

.param ncycle=6
.param tcode={ncycle*tper}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam tper={tper}
.csparam tcode={tcode}
.csparam tstop={64*tcode+250p}

* supplies: the cell alone on vdd_dut, bench drivers and loads on vdd_bench
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}

* complementary strobe of period tper, 15 ps edges, through two inverters each
.include strobe_clock.spice
Ndrv_p1 mid_p src_p 0 0 nmos_lvt l=20n nfin=2
Ndrv_p2 mid_p src_p vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Ndrv_p3 in_p mid_p 0 0 nmos_lvt l=20n nfin=4
Ndrv_p4 in_p mid_p vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Ndrv_n1 mid_n src_n 0 0 nmos_lvt l=20n nfin=2
Ndrv_n2 mid_n src_n vdd_bench vdd_bench pmos_lvt l=20n nfin=2
Ndrv_n3 in_n mid_n 0 0 nmos_lvt l=20n nfin=4
Ndrv_n4 in_n mid_n vdd_bench vdd_bench pmos_lvt l=20n nfin=4

* code counts up by one every tcode: bit b is a square wave of period 2^(b+1)*tcode
vcode0 src_c0 0 pwl(0 0 {tcode-20p} 0 {tcode} {vdd} {2*tcode-20p} {vdd} {2*tcode} 0) r=0
vcode1 src_c1 0 pwl(0 0 {2*tcode-20p} 0 {2*tcode} {vdd} {4*tcode-20p} {vdd} {4*tcode} 0) r=0
vcode2 src_c2 0 pwl(0 0 {4*tcode-20p} 0 {4*tcode} {vdd} {8*tcode-20p} {vdd} {8*tcode} 0) r=0
vcode3 src_c3 0 pwl(0 0 {8*tcode-20p} 0 {8*tcode} {vdd} {16*tcode-20p} {vdd} {16*tcode} 0) r=0
vcode4 src_c4 0 pwl(0 0 {16*tcode-20p} 0 {16*tcode} {vdd} {32*tcode-20p} {vdd} {32*tcode} 0) r=0
vcode5 src_c5 0 pwl(0 0 {32*tcode-20p} 0 {32*tcode} {vdd} {64*tcode-20p} {vdd} {64*tcode} 0) r=0
rcode0 src_c0 code0 1k
rcode1 src_c1 code1 1k
rcode2 src_c2 code2 1k
rcode3 src_c3 code3 1k
rcode4 src_c4 code4 1k
rcode5 src_c5 code5 1k

xdut in_p in_n code5 code4 code3 code2 code1 code0 out_p out_n vdd_dut 0 deskew_delay

* phase_divider clock inputs
Nload_p1 div_p out_p 0 0 nmos_lvt l=20n nfin=4
Nload_p2 div_p out_p vdd_bench vdd_bench pmos_lvt l=20n nfin=4
Nload_n1 div_n out_n 0 0 nmos_lvt l=20n nfin=4
Nload_n2 div_n out_n vdd_bench vdd_bench pmos_lvt l=20n nfin=4
cload_p out_p 0 {1f*cscale}
cload_n out_n 0 {1f*cscale}
cdiv_p div_p 0 {1f*cscale}
cdiv_n div_n 0 {1f*cscale}

.control
source mismatch.ngs
* a 2 ps step moves each code's delay by up to 1 ps but the steps between codes by
* under 0.1 ps at tt, for 35 % less time than 1 ps
tran 1p $&tstop 0 2p

* code 0 by edge count: the line starts at rest, so the third output edge belongs to the third input edge
meas tran tin0 when v(in_p)=$&half rise=3
meas tran tout0 when v(out_p)=$&half rise=3
let delay0 = tout0 - tin0
let tperiod = $&tper
let tstep = $&tcode

* each code: the last cycle of its window
let delay = vector(64)
let high = vector(64)
let previous = delay0
let k = 0
while k < 64
  let start = k*tstep + tstep - tperiod
  let tin = -1
  let tout = -1
  let tfall = -1
  let trise = -1
  meas tran tin when v(in_p)=$&half rise=1 td=$&start
  meas tran tout when v(out_p)=$&half rise=1 td=$&start
  meas tran tfall when v(out_p)=$&half fall=1 td=$&start
  let before = tfall - tperiod
  meas tran trise when v(out_p)=$&half rise=1 td=$&before
  if (tin < 0) | (tout < 0) | (tfall < 0) | (trise < 0)
    echo "error: missing edge at code $&k"
  end
  let raw = tout - tin
  let wraps = floor((previous - raw)/tperiod + 0.5)
  let delay[k] = raw + wraps*tperiod
  let high[k] = tfall - trise
  let previous = delay[k]
  let delay_code_ps = delay[k]*1e12
  let high_code_ps = high[k]*1e12
  echo "code $&k delay_ps $&delay_code_ps high_ps $&high_code_ps"
  let k = k + 1
end

let steps = delay[1,63] - delay[0,62]
let range = delay[63] - delay[0]
let max_step = vecmax(steps)
let min_step = vecmin(steps)
let duty_err = vecmax(abs(high - tperiod/2))
if abs(delay[0] - delay0) > 1p
  echo "error: code 0 delay by edge count and by window disagree"
end

* power in the last two cycles of code 0 and of code 63
let from0 = tstep - 2*tperiod
let to0 = tstep
let from63 = 64*tstep - 2*tperiod
let to63 = 64*tstep
meas tran icode0 avg i(vdut) from=$&from0 to=$&to0
meas tran icode63 avg i(vdut) from=$&from63 to=$&to63
let power0 = -icode0*$&supply*1e6
let power63 = -icode63*$&supply*1e6

let range_ps = range*1e12
let max_step_ps = max_step*1e12
let min_step_ps = min_step*1e12
let delay0_ps = delay0*1e12
let duty_ps = duty_err*1e12
let power_max = power0
if power63 > power0
  let power_max = power63
end
echo "deskew_range_ps = $&range_ps"
echo "deskew_max_step_ps = $&max_step_ps"
echo "deskew_min_step_ps = $&min_step_ps"
echo "delay_ps_code0 = $&delay0_ps"
echo "duty_err_ps = $&duty_ps"
echo "power_uw_code0 = $&power0"
echo "power_uw_code63 = $&power63"
echo "power_uw = $&power_max"
.endc
.end
