track_hold: track bandwidth, pedestal and droop
.include header.spice
.include cells.spice
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* 4 GHz phase and its complement through inverter drivers
vph phsrc 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
vphb phbsrc 0 pulse({vdd} 0 0 15p 15p 110p 250p)
xdrv1 phsrc phn vdd vss inverter_x4
xdrv2 phn clk vdd vss inverter_x4
xdrv3 phbsrc phbn vdd vss inverter_x4
xdrv4 phbn clkb vdd vss inverter_x4

* dq at the pad: 25 ohm Thevenin of the termination and the channel, step while holding
vdq dqsrc 0 pwl(0 0.26 380p 0.26 395p 0.44 880p 0.44 895p 0.26)
rdq dqsrc in {25*rscale}

xdut in clk clkb out vdd vss track_hold

* vtc input as load: an n and a p gate pair
nload1 vss out vss vss nmos_lvt l=20n nfin=6
nload2 vdd out vdd vdd pmos_lvt l=20n nfin=6

.subckt inverter_x4 a y vdd vss
n1 y a vss vss nmos_lvt l=20n nfin=8
n2 y a vdd vdd pmos_lvt l=20n nfin=8
.ends

.control
tran 0.1p 1.2n
* tracking phase starting at 500 ps: settle of the 395 ps step is seen at the next track
meas tran tclk when v(clk)=$&half rise=3
meas tran t63 when v(out)=0.3738 rise=1
meas tran tfall when v(clk)=$&half fall=3
meas tran vtrack find v(out) when v(clk)=$&half fall=3
let t1 = tfall + 15p
let t2 = tfall + 105p
meas tran vhold1 find v(out) at=$&t1
meas tran vhold2 find v(out) at=$&t2
let tau = t63 - tclk
let bw_ghz = 1/(2*3.14159265*tau)/1e9
let droop_mv = abs(vhold2 - vhold1)*1e3
let pedestal_mv = (vhold1 - 0.44)*1e3
echo "track_bw_ghz = $&bw_ghz"
echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
