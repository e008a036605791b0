vtc: gain, conversion time, trim range and power
.param code=16 code_pos=31 code_neg=0
.param lev_ref=0.35 lev_p=0.41 lev_m=0.29 lev_pp=0.43 lev_mm=0.27
.include header.spice
.include cells.spice

.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
.csparam half={vdd/2}
.csparam code_pos={code_pos}
.csparam code_neg={code_neg}
.csparam swing_mv={(lev_p-lev_m)*1000}

* supplies
vcell vdd 0 {vdd}
vaux vaux 0 {vdd}

* 4 GHz clock through a 2-inverter driver
* start in evaluation, because the operating point fails to converge at -40 C with the converter in reset
vclk clksrc 0 pulse({vdd} 0 225p 15p 15p 110p 250p)
rclk clksrc clkin {100*rscale}
N1 clkmid clkin 0 0 nmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N2 clkmid clkin vaux vaux pmos_lvt l=20n nfin=6 asej={6*1.08e-15} adej={6*1.08e-15} psej={6*54e-9+80e-9} pdej={6*54e-9+80e-9}
N3 clk clkmid 0 0 nmos_lvt l=20n nfin=8 asej={8*1.08e-15} adej={8*1.08e-15} psej={8*54e-9+80e-9} pdej={8*54e-9+80e-9}
N4 clk clkmid vaux vaux pmos_lvt l=20n nfin=12 asej={12*1.08e-15} adej={12*1.08e-15} psej={12*54e-9+80e-9} pdej={12*54e-9+80e-9}

* held input: one level per evaluation, changed in the middle of the reset before it
* evaluations start near 365 ps + k * 250 ps; k = 1 ref, 2 +60 mV, 3 -60 mV, 4 +80 mV, 5 -80 mV
vin insrc 0 pwl(0 {lev_ref} 785p {lev_ref} 795p {lev_p} 1035p {lev_p} 1045p {lev_m}
+ 1285p {lev_m} 1295p {lev_pp} 1535p {lev_pp} 1545p {lev_mm} 1785p {lev_mm} 1795p {lev_ref})
rin insrc in {1k*rscale}
chold in 0 {3f*cscale}
vref refsrc 0 {lev_ref}
rref refsrc ref {50*rscale}

* trim code
vt4 t4src 0 {vdd*bit4}
vt3 t3src 0 {vdd*bit3}
vt2 t2src 0 {vdd*bit2}
vt1 t1src 0 {vdd*bit1}
vt0 t0src 0 {vdd*bit0}
rt4 t4src trim4 {1k*rscale}
rt3 t3src trim3 {1k*rscale}
rt2 t2src trim2 {1k*rscale}
rt1 t1src trim1 {1k*rscale}
rt0 t0src trim0 {1k*rscale}

xdut in ref clk trim4 trim3 trim2 trim1 trim0 out_h out_l vdd 0 vtc

* the dfe delay cell at code 0 as the load
xdfe out_h out_l 0 vaux 0 0 0 dh dl vaux 0 dfe_delay

.control
* meas results go to meas.out, so that the log carries only the figures below
tran 1p 1.9n
meas tran tclk1 when v(clk)=$&half rise=2 > meas.out
meas tran th1 when v(out_h)=$&half rise=1 td=550p > meas.out
meas tran tl1 when v(out_l)=$&half rise=1 td=550p > meas.out
meas tran th2 when v(out_h)=$&half rise=1 td=800p > meas.out
meas tran tl2 when v(out_l)=$&half rise=1 td=800p > meas.out
meas tran th3 when v(out_h)=$&half rise=1 td=1050p > meas.out
meas tran tl3 when v(out_l)=$&half rise=1 td=1050p > meas.out
meas tran th4 when v(out_h)=$&half rise=1 td=1300p > meas.out
meas tran tl4 when v(out_l)=$&half rise=1 td=1300p > meas.out
meas tran th5 when v(out_h)=$&half rise=1 td=1550p > meas.out
meas tran tl5 when v(out_l)=$&half rise=1 td=1550p > meas.out
meas tran iavg avg i(vcell) from=600p to=1600p > meas.out
let gap0 = (tl1 - th1) * 1e12
let gap_p = (tl2 - th2) * 1e12
let gap_m = (tl3 - th3) * 1e12
let gain = (gap_p - gap_m) / $&swing_mv
let conv = (th1 - tclk1) * 1e12
if tl1 > th1
  let conv = (tl1 - tclk1) * 1e12
end
let late_p = (tl4 - tclk1) * 1e12 - 750
let late_m = (th5 - tclk1) * 1e12 - 1000
let power = -iavg * $&half * 2 * 1e6
echo "gap_ps_ref = $&gap0"
echo "gap_ps_p60 = $&gap_p"
echo "gap_ps_m60 = $&gap_m"
echo "gain_ps_per_mv = $&gain"
echo "conv_ps = $&conv"
echo "late_ps_p80 = $&late_p"
echo "late_ps_m80 = $&late_m"
echo "power_uw = $&power"

* every edge must fall inside its own evaluation
if conv > 125 or conv < 0 or gain <= 0 or late_p > 125 or late_m > 125 or th4 > 1490p or tl5 > 1740p
  echo "error: missing, late or reversed vtc edge"
end
set gain_saved = "$&gain"
set gap_saved = "$&gap0"

alterparam code=$&code_pos
reset
tran 1p 900p
meas tran th1pos when v(out_h)=$&half rise=1 td=550p > meas.out
meas tran tl1pos when v(out_l)=$&half rise=1 td=550p > meas.out
let trim_pos = ((tl1pos - th1pos) * 1e12 - $gap_saved) / $gain_saved
echo "trim_pos_mv = $&trim_pos"
if trim_pos <= 0 or tl1pos > 750p
  echo "error: trim at the top code is missing or has the wrong sign"
end

alterparam code=$&code_neg
reset
tran 1p 900p
meas tran th1neg when v(out_h)=$&half rise=1 td=550p > meas.out
meas tran tl1neg when v(out_l)=$&half rise=1 td=550p > meas.out
let trim_neg = ((tl1neg - th1neg) * 1e12 - $gap_saved) / $gain_saved
echo "trim_neg_mv = $&trim_neg"
if trim_neg >= 0 or th1neg > 750p
  echo "error: trim at the bottom code is missing or has the wrong sign"
end
.endc
.end
