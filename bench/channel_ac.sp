Maywake channel insertion loss, delay and crosstalk between 50 ohm ports
.include lane/channel.spice

* victim driven
vdq dq_src 0 dc 0 ac 1
rdq_src dq_src dq_v_near 50
xdq dq_a1_near dq_v_near dq_a2_near dq_a1_far dq_v_far dq_a2_far channel_dq
rdq_a1n dq_a1_near 0 50
rdq_a2n dq_a2_near 0 50
rdq_a1f dq_a1_far 0 50
rdq_vf dq_v_far 0 50
rdq_a2f dq_a2_far 0 50

* aggressor 1 driven
vxt xt_src 0 dc 0 ac 1
rxt_src xt_src xt_a1_near 50
xxt xt_a1_near xt_v_near xt_a2_near xt_a1_far xt_v_far xt_a2_far channel_dq
rxt_vn xt_v_near 0 50
rxt_a2n xt_a2_near 0 50
rxt_a1f xt_a1_far 0 50
rxt_vf xt_v_far 0 50
rxt_a2f xt_a2_far 0 50

* strobe leg p driven
vst st_src 0 dc 0 ac 1
rst_src st_src st_p_near 50
xst st_p_near st_n_near st_p_far st_n_far channel_strobe
rst_nn st_n_near 0 50
rst_pf st_p_far 0 50
rst_nf st_n_far 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 400 50meg 20g

* a 1 V source behind 50 ohm gives S21 = 2 v(far)
let s21_db = db(2 * v(dq_v_far))
let fext_db = db(2 * v(xt_v_far))
let next_db = db(2 * v(xt_v_near))
let strobe_db = db(2 * v(st_p_far))
let s21_phase = cph(v(dq_v_far))
wrdata channel_ac.txt s21_db fext_db next_db strobe_db

* figures at 8 GHz
let at8 = floor((8e9 - real(frequency[0])) / (real(frequency[1]) - real(frequency[0])) + 0.5)
let loss_db_8g = -s21_db[at8]
let delay_ps = -s21_phase[at8] / (2 * pi * real(frequency[at8])) * 1e12
let fext_db_8g = fext_db[at8]
let next_db_8g = next_db[at8]
let strobe_loss_db_8g = -strobe_db[at8]
print loss_db_8g
print delay_ps
print fext_db_8g
print next_db_8g
print strobe_loss_db_8g
.endc
.end
