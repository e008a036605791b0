vtc: gain, conversion time, trim range and power
.param code=16 code_pos=31 code_neg=0
.param lev_ref=0.35 lev_p=0.41 lev_m=0.29
.include header.spice
.include cells.spice

.param half={vdd/2}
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

* held input: one level per evaluation, changed while clk is low
vin insrc 0 pwl(0 {lev_ref} 790p {lev_ref} 800p {lev_p} 1040p {lev_p} 1050p {lev_m}
+ 1290p {lev_m} 1300p {lev_ref})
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

* dfe_delay first node on each output
N5 nexth out_h 0 0 nmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N6 nexth out_h vaux vaux pmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N7 nextl out_l 0 0 nmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
N8 nextl out_l vaux vaux pmos_lvt l=20n nfin=4 asej={4*1.08e-15} adej={4*1.08e-15} psej={4*54e-9+80e-9} pdej={4*54e-9+80e-9}
cwireh out_h 0 {0.5f*cscale}
cwirel out_l 0 {0.5f*cscale}

.control
* meas results go to meas.out, so that the log carries only the figures below
* evaluations start near 115 ps + k * 250 ps; k = 2 ref, 3 +60 mV, 4 -60 mV
tran 0.25p 1.6n
meas tran tclk2 when v(clk)=$&half rise=2 > meas.out
meas tran th2 when v(out_h)=$&half rise=1 td=600p > meas.out
meas tran tl2 when v(out_l)=$&half rise=1 td=600p > meas.out
meas tran th3 when v(out_h)=$&half rise=1 td=850p > meas.out
meas tran tl3 when v(out_l)=$&half rise=1 td=850p > meas.out
meas tran th4 when v(out_h)=$&half rise=1 td=1100p > meas.out
meas tran tl4 when v(out_l)=$&half rise=1 td=1100p > meas.out
meas tran iavg avg i(vcell) from=350p to=1350p > meas.out
let gap0 = (tl2 - th2) * 1e12
let gap_p = (tl3 - th3) * 1e12
let gap_m = (tl4 - th4) * 1e12
let gain = (gap_p - gap_m) / $&swing_mv
let conv = (th2 - tclk2) * 1e12
if tl2 > th2
  let conv = (tl2 - tclk2) * 1e12
end
let power = -iavg * $&half * 2 * 1e6
echo "gap_ps_ref = $&gap0"
echo "gap_ps_p60 = $&gap_p"
echo "gap_ps_m60 = $&gap_m"
echo "gain_ps_per_mv = $&gain"
echo "conv_ps = $&conv"
echo "power_uw = $&power"

* every edge must fall inside its own evaluation
if conv > 125 or conv < 0 or gain <= 0 or tl3 > 1100p or th4 > 1350p
  echo "error: missing, late or reversed vtc edge"
end
set gain_saved = "$&gain"

alterparam code=$&code_pos
reset
tran 0.25p 1.6n
meas tran th2pos when v(out_h)=$&half rise=1 td=600p > meas.out
meas tran tl2pos when v(out_l)=$&half rise=1 td=600p > meas.out
let trim_pos = (tl2pos - th2pos) * 1e12 / $gain_saved
echo "trim_pos_mv = $&trim_pos"
if trim_pos <= 0 or tl2pos > 850p
  echo "error: trim at the top code is missing or has the wrong sign"
end

alterparam code=$&code_neg
reset
tran 0.25p 1.6n
meas tran th2neg when v(out_h)=$&half rise=1 td=600p > meas.out
meas tran tl2neg when v(out_l)=$&half rise=1 td=600p > meas.out
let trim_neg = (tl2neg - th2neg) * 1e12 / $gain_saved
echo "trim_neg_mv = $&trim_neg"
if trim_neg >= 0 or th2neg > 850p
  echo "error: trim at the bottom code is missing or has the wrong sign"
end
.endc
.end
