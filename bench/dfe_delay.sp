dfe_delay testbench
.include header.spice
.include cells.spice

.param setup=20p
.csparam half={vdd/2}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vblock vdd_block 0 {vdd}

* vtc output stand-ins, in rises 150 ps into every 250 ps cycle
vdata data_bar 0 pulse({vdd} 0 140p 20p 20p 105p 250p)
Ndrive1 in_h data_bar 0 0 nmos_lvt l=20n nfin=3
Ndrive2 in_h data_bar vdd vdd pmos_lvt l=20n nfin=4
Ndrive3 in_l data_bar 0 0 nmos_lvt l=20n nfin=3
Ndrive4 in_l data_bar vdd vdd pmos_lvt l=20n nfin=4

* sr latch output stages, prev high in even cycles, switching 80 ps before the edges
vprev prev_bar 0 pulse({vdd} 0 560p 20p 20p 230p 500p)
vprevb prevb_bar 0 pulse(0 {vdd} 560p 20p 20p 230p 500p)
Nlatch1 prev prev_bar 0 0 nmos_lvt l=20n nfin=4
Nlatch2 prev prev_bar vdd vdd pmos_lvt l=20n nfin=6
Nlatch3 prevb prevb_bar 0 0 nmos_lvt l=20n nfin=4
Nlatch4 prevb prevb_bar vdd vdd pmos_lvt l=20n nfin=6

* code c in cycles 2c+1 and 2c+2
vcode0 code0_source 0 pulse(0 {vdd} 810p 20p 20p 480p 1000p)
vcode1 code1_source 0 pulse(0 {vdd} 1310p 20p 20p 980p 2000p)
vcode2 code2_source 0 pulse(0 {vdd} 2310p 20p 20p 2000p 4000p)
rcode0 code0_source code0 {1k*rscale}
rcode1 code1_source code1 {1k*rscale}
rcode2 code2_source code2 {1k*rscale}

Xdfe in_h in_l prev prevb code2 code1 code0 out_h out_l vdd_block 0 dfe_delay

* arbiter nand inputs, the other input held high
Nnand1 nand_h out_h stack_h 0 nmos_lvt l=20n nfin=3
Nnand2 stack_h vdd 0 0 nmos_lvt l=20n nfin=3
Nnand3 nand_h out_h vdd vdd pmos_lvt l=20n nfin=3
Nnand4 nand_h vdd vdd vdd pmos_lvt l=20n nfin=3
Nnand5 nand_l out_l stack_l 0 nmos_lvt l=20n nfin=3
Nnand6 stack_l vdd 0 0 nmos_lvt l=20n nfin=3
Nnand7 nand_l out_l vdd vdd pmos_lvt l=20n nfin=3
Nnand8 nand_l vdd vdd vdd pmos_lvt l=20n nfin=3
cout_h out_h 0 {0.5f*cscale}
cout_l out_l 0 {0.5f*cscale}

* late prev at code 7: settled low in cycle 0, rising late in 1, settled high in 2, falling late in 3
Nlate1 late_in_h data_bar 0 0 nmos_lvt l=20n nfin=3
Nlate2 late_in_h data_bar vdd vdd pmos_lvt l=20n nfin=4
Nlate3 late_in_l data_bar 0 0 nmos_lvt l=20n nfin=3
Nlate4 late_in_l data_bar vdd vdd pmos_lvt l=20n nfin=4
vlate late_prev_bar 0 pulse({vdd} 0 {390p-setup} 20p 20p 480p 10n)
vlateb late_prevb_bar 0 pulse(0 {vdd} {390p-setup} 20p 20p 480p 10n)
Nlate5 late_prev late_prev_bar 0 0 nmos_lvt l=20n nfin=4
Nlate6 late_prev late_prev_bar vdd vdd pmos_lvt l=20n nfin=6
Nlate7 late_prevb late_prevb_bar 0 0 nmos_lvt l=20n nfin=4
Nlate8 late_prevb late_prevb_bar vdd vdd pmos_lvt l=20n nfin=6
rlate vdd late_code {1k*rscale}
Xlate late_in_h late_in_l late_prev late_prevb late_code late_code late_code late_out_h late_out_l vdd 0 dfe_delay
Nlate9 late_nand_h late_out_h late_stack_h 0 nmos_lvt l=20n nfin=3
Nlate10 late_stack_h vdd 0 0 nmos_lvt l=20n nfin=3
Nlate11 late_nand_h late_out_h vdd vdd pmos_lvt l=20n nfin=3
Nlate12 late_nand_h vdd vdd vdd pmos_lvt l=20n nfin=3
Nlate13 late_nand_l late_out_l late_stack_l 0 nmos_lvt l=20n nfin=3
Nlate14 late_stack_l vdd 0 0 nmos_lvt l=20n nfin=3
Nlate15 late_nand_l late_out_l vdd vdd pmos_lvt l=20n nfin=3
Nlate16 late_nand_l vdd vdd vdd pmos_lvt l=20n nfin=3
clate_h late_out_h 0 {0.5f*cscale}
clate_l late_out_l 0 {0.5f*cscale}

.control
tran 0.25p 4.3n
set failed = 0

* gap per cycle
let gap = vector(16)*0
foreach rise 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let cycle = $rise - 1
  let edge_h = -1
  let edge_l = -1
  meas tran edge_h when v(out_h)=$&half rise=$rise > /dev/null
  meas tran edge_l when v(out_l)=$&half rise=$rise > /dev/null
  if edge_h < cycle*250p or edge_h > (cycle + 1)*250p or edge_l < cycle*250p or edge_l > (cycle + 1)*250p
    echo "dfe_delay error: no output edges in cycle $&cycle"
    set failed = 1
  end
  let gap[cycle - 1] = edge_l - edge_h
end

* half the gap change between prev = 0 and prev = 1, so the shift of the decision for either value of prev
let shift = vector(8)*0
foreach code 0 1 2 3 4 5 6 7
  let shift[$code] = (gap[2*$code] - gap[2*$code + 1])/2*1e12
  let value = shift[$code]
  echo "dfe_delay_ps_$code = $&value"
end
let dfe_range = shift[7] - shift[0]
let steps = shift[1,7] - shift[0,6]
let min_step = vecmin(steps)
echo "dfe_range_ps = $&dfe_range"
echo "dfe_min_step_ps = $&min_step"

let input_h = -1
meas tran input_h when v(in_h)=$&half rise=2 > /dev/null
let base_out = -1
meas tran base_out when v(out_h)=$&half rise=2 > /dev/null
let base = (base_out - input_h)*1e12
if input_h < 250p or input_h > 500p or base <= 0
  echo "dfe_delay error: base delay not measured"
  set failed = 1
end
echo "base_delay_ps = $&base"

meas tran current avg i(vblock) from=250p to=4250p > /dev/null
let power = -current*$&supply*1e6
echo "power_uw = $&power"

* late prev: bisect the setup that still gives 90 % of the settled shift
set passing = 40
set failing = -30
set setup = 0
set found = 0
foreach iteration 1 2 3 4 5 6 7
  let trial = ($passing + $failing)/2
  set trial = "$&trial"
  alterparam setup = {$trial*1e-12}
  reset
  tran 0.5p 1n
  let late = vector(4)*0
  foreach rise 1 2 3 4
    let edge_h = -1
    let edge_l = -1
    meas tran edge_h when v(late_out_h)=$&half rise=$rise > /dev/null
    meas tran edge_l when v(late_out_l)=$&half rise=$rise > /dev/null
    if edge_h < ($rise - 1)*250p or edge_h > $rise*250p or edge_l < ($rise - 1)*250p or edge_l > $rise*250p
      echo "dfe_delay error: no late-prev output edges at setup $trial ps"
      set failed = 1
    end
    let late[$rise - 1] = edge_l - edge_h
  end
  let input_rise = -1
  let input_fall = -1
  let prev_rise = -1
  let prev_fall = -1
  meas tran input_rise when v(late_in_h)=$&half rise=2 > /dev/null
  meas tran input_fall when v(late_in_h)=$&half rise=4 > /dev/null
  meas tran prev_rise when v(late_prev)=$&half rise=1 > /dev/null
  meas tran prev_fall when v(late_prev)=$&half fall=1 > /dev/null
  let full = late[0] - late[2]
  let fraction_rise = (late[0] - late[1])/full
  let fraction_fall = (late[3] - late[2])/full
  if fraction_rise < 0.9 or fraction_fall < 0.9
    set failing = "$trial"
  else
    set passing = "$trial"
    let actual = (input_rise - prev_rise)*1e12
    if (input_fall - prev_fall)*1e12 > actual
      let actual = (input_fall - prev_fall)*1e12
    end
    set setup = "$&actual"
    set found = 1
  end
end
if $found = 0
  echo "dfe_delay error: under 90 % of the shift at every setup tried"
  set failed = 1
end
let setup = $setup
echo "prev_setup_ps = $&setup"

if $failed = 1
  echo "dfe_delay error: invalid measurement, see above"
end
.endc

.end
