main cursor at the track-and-hold held in track: one victim bit, aggressors quiet
.include header.spice
.include cells.spice
.include lane/channel.spice
.include stimulus.spice

* supply ramped from zero, so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100p {vdd})
vtt vtt 0 0.35
vref vref 0 0.35

* bench drivers, 150 ohm, with near-end pads
rdrv_a1 src_a1 near_a1 150
rdrv_v src_v near_v 150
rdrv_a2 src_a2 near_a2 150
cnear_a1 near_a1 0 150f
cnear_v near_v 0 150f
cnear_a2 near_a2 0 150f

xch near_a1 near_v near_a2 far_a1 far_v far_a2 channel_dq

* receive ends: 50 ohm to vtt and the pad, as in rx_lane
rterm_a1 far_a1 vtt {50*rscale}
rterm_v far_v vtt {50*rscale}
rterm_a2 far_a2 vtt {50*rscale}
cpad_a1 far_a1 0 {150f*cscale}
cpad_v far_v 0 {150f*cscale}
cpad_a2 far_a2 0 {150f*cscale}

* track-and-hold held in track, loaded by a vtc in reset
vtrack track 0 {vdd}
vhold hold 0 0
xth far_v track hold held vdd 0 track_hold
xvtc held vref hold 0 0 0 0 0 vh vl vdd 0 vtc

.control
source mismatch.ngs
save v(held) v(far_v)
tran 1p $&tstop
wrdata cursor.txt v(held) v(far_v)
.endc
.end
