deserializer: PRBS7 capture, ck1g offset window and power
.include header.spice
.include cells.spice
.csparam vsupply={vdd}

.subckt bench_inverter a y vdd vss fins=2
nn y a vss vss nmos_lvt l=20n nfin={fins}
np y a vdd vdd pmos_lvt l=20n nfin={fins}
.ends

* one deserializer with its own clock and data drivers and logic loads
* ck1g also carries the inputs of the three other deserializers of the lane
.subckt bench_run dsrc clksrc cksrc d q3 q2 q1 q0 vdut vdrv vss
xd1 dsrc dn vdrv vss bench_inverter fins=2
xd2 dn d vdrv vss bench_inverter fins=2
xc1 clksrc clkn vdrv vss bench_inverter fins=2
xc2 clkn clk vdrv vss bench_inverter fins=6
xk1 cksrc ckn vdrv vss bench_inverter fins=2
xk2 ckn ck1g vdrv vss bench_inverter fins=2
xk3 ck1g other1 vdrv vss bench_inverter fins=1
xk4 ck1g other2 vdrv vss bench_inverter fins=1
xk5 ck1g other3 vdrv vss bench_inverter fins=1
xdut d clk ck1g q3 q2 q1 q0 vdut vss deserializer
c3 q3 vss {1f*cscale}
c2 q2 vss {1f*cscale}
c1 q1 vss {1f*cscale}
c0 q0 vss {1f*cscale}
xl3 q3 load3 vdrv vss bench_inverter fins=2
xl2 q2 load2 vdrv vss bench_inverter fins=2
xl1 q1 load1 vdrv vss bench_inverter fins=2
xl0 q0 load0 vdrv vss bench_inverter fins=2
.ends

vdrv vdrv 0 {vdd}
vss vss 0 0

* clk edges cross mid-supply at 300 ps + n x 250 ps at the source
vclk clksrc 0 pulse(0 {vdd} 292.5p 15p 15p 110p 250p)

* PRBS7 (x^7 + x^6 + 1, seed all ones), bit n changes 60 ps after clk edge n-1
vdata dsrc 0 pwl(0 0 102.5p 0 117.5p {vdd} 1852.5p {vdd} 1867.5p 0 3352.5p 0 3367.5p {vdd}
+ 3602.5p {vdd} 3617.5p 0 4852.5p 0 4867.5p {vdd} 5352.5p {vdd} 5367.5p 0 6352.5p 0
+ 6367.5p {vdd} 6602.5p {vdd} 6617.5p 0 6852.5p 0 6867.5p {vdd} 7102.5p {vdd} 7117.5p 0
+ 7852.5p 0 7867.5p {vdd} 8852.5p {vdd} 8867.5p 0 9352.5p 0 9367.5p {vdd} 9602.5p {vdd}
+ 9617.5p 0 10352.5p 0 10367.5p {vdd} 10602.5p {vdd} 10617.5p 0 10852.5p 0 10867.5p {vdd}
+ 11352.5p {vdd} 11367.5p 0 11852.5p 0 11867.5p {vdd} 12602.5p {vdd} 12617.5p 0 12852.5p 0
+ 12867.5p {vdd} 13102.5p {vdd} 13117.5p 0 13352.5p 0 13367.5p {vdd} 13602.5p {vdd}
+ 13617.5p 0 14102.5p 0 14117.5p {vdd} 15352.5p {vdd} 15367.5p 0 15602.5p 0 15617.5p {vdd}
+ 15852.5p {vdd} 15867.5p 0 16852.5p 0 16867.5p {vdd} 17602.5p {vdd} 17617.5p 0)

* ck1g rises with clk edge 4m+3, shifted by -31, -15, 0, +15 and +31 ps
vck0 ck0 0 pulse(0 {vdd} 1011.5p 15p 15p 485p 1n)
vck1 ck1 0 pulse(0 {vdd} 1027.5p 15p 15p 485p 1n)
vck2 ck2 0 pulse(0 {vdd} 1042.5p 15p 15p 485p 1n)
vck3 ck3 0 pulse(0 {vdd} 1057.5p 15p 15p 485p 1n)
vck4 ck4 0 pulse(0 {vdd} 1073.5p 15p 15p 485p 1n)

vdut0 vdut0 0 {vdd}
vdut1 vdut1 0 {vdd}
vdut2 vdut2 0 {vdd}
vdut3 vdut3 0 {vdd}
vdut4 vdut4 0 {vdd}
xrun0 dsrc clksrc ck0 d0 q3_0 q2_0 q1_0 q0_0 vdut0 vdrv vss bench_run
xrun1 dsrc clksrc ck1 d1 q3_1 q2_1 q1_1 q0_1 vdut1 vdrv vss bench_run
xrun2 dsrc clksrc ck2 d2 q3_2 q2_2 q1_2 q0_2 vdut2 vdrv vss bench_run
xrun3 dsrc clksrc ck3 d3 q3_3 q2_3 q1_3 q0_3 vdut3 vdrv vss bench_run
xrun4 dsrc clksrc ck4 d4 q3_4 q2_4 q1_4 q0_4 vdut4 vdrv vss bench_run

.control
set step = 1p
tran $step 18.2n
linearize v(d0) v(d1) v(d2) v(d3) v(d4)
+ v(q3_0) v(q2_0) v(q1_0) v(q0_0) v(q3_1) v(q2_1) v(q1_1) v(q0_1)
+ v(q3_2) v(q2_2) v(q1_2) v(q0_2) v(q3_3) v(q2_3) v(q1_3) v(q0_3)
+ v(q3_4) v(q2_4) v(q1_4) v(q0_4) vdut2#branch

let dt = 1e-12
let first = 300e-12
let period = 250e-12
let high = 0.8 * $&vsupply
let low = 0.2 * $&vsupply
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
compose offsets values (-31e-12) (-15e-12) 0 15e-12 31e-12

* data at each dut input against the bits sent, just after each clk edge
let dataerrors = 0
foreach run 0 1 2 3 4
  let n = 1
  while n < 72
    let k = floor((first + n * period + 10e-12) / dt + 0.5)
    let v = v(d{$run})[k]
    let bad = ((v gt high) and (sent[n] eq 0)) or ((v lt low) and (sent[n] eq 1)) or ((v le high) and (v ge low))
    let dataerrors = dataerrors + bad
    let n = n + 1
  end
end

* words on each ck1g edge against the groups before and after the clk edge
* an edge before clk must load the earlier group and one after it the later one
* the aligned run may load either, but the same group throughout
let errors = 0
let bits = 0
let runerrors = vector(5) * 0
let r = 0
foreach run 0 1 2 3 4
  let offset = offsets[r]
  let earlier = 0
  let later = 0
  let m = 1
  while m < 17
    let edge = first + (4 * m + 3) * period + offset
    foreach bit 0 1 2 3
      let missearlier = 0
      let misslater = 0
      foreach delay 150e-12 975e-12
        let k = floor((edge + {$delay}) / dt + 0.5)
        let v = v(q{$bit}_{$run})[k]
        let one = v gt high
        let zero = v lt low
        let missearlier = missearlier + not ((one and (sent[4 * m + {$bit} - 1] eq 1)) or (zero and (sent[4 * m + {$bit} - 1] eq 0)))
        let misslater = misslater + not ((one and (sent[4 * m + {$bit}] eq 1)) or (zero and (sent[4 * m + {$bit}] eq 0)))
      end
      let earlier = earlier + (missearlier gt 0)
      let later = later + (misslater gt 0)
      let bits = bits + 1
    end
    let m = m + 1
  end
  if offset lt 0
    let runerrors[r] = earlier
  else
    if offset gt 0
      let runerrors[r] = later
    else
      let runerrors[r] = later
      set alignedgroup = later
      if earlier lt later
        let runerrors[r] = earlier
        set alignedgroup = earlier
      end
    end
  end
  let errors = errors + runerrors[r]
  let r = r + 1
end

* window of passing offsets around zero, by runs
let lowest = 2
while lowest gt 0
  if runerrors[lowest - 1] gt 0
    break
  end
  let lowest = lowest - 1
end
let highest = 2
while highest lt 4
  if runerrors[highest + 1] gt 0
    break
  end
  let highest = highest + 1
end
let window = (offsets[highest] - offsets[lowest]) * 1e12
if runerrors[2] gt 0
  let window = 0
end

let start = floor(2e-9 / dt)
let stop = floor(18e-9 / dt)
let supply = -vdut2#branch[start, stop]
let power = mean(supply) * $&vsupply * 1e6

print runerrors
echo "aligned ck1g edge loaded the $alignedgroup group"
if dataerrors gt 0
  echo "error: the data at the deserializer input does not match the bits sent"
end
if power le 0
  echo "error: no supply current drawn"
end
echo "des_errors = $&errors"
echo "des_bits = $&bits"
echo "setup_window_ps = $&window"
echo "power_uw = $&power"
.endc
.end
