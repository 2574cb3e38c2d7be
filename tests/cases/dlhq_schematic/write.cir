rh_dlhq_1 schematic write and hold bench
.include corner.inc
.include cell.spice

.param t_hold=100n
.param t_w1={2n+t_hold}
.param t_w2={2*t_w1}
.param t_end={t_w2+4n}

VDD vdd 0 {vsupply}
VG gate 0 pwl(0 {vsupply} 2n {vsupply} 2.05n 0 {t_w1} 0 {t_w1+50p} {vsupply} {t_w1+2n} {vsupply} {t_w1+2.05n} 0 {t_w2} 0 {t_w2+50p} {vsupply})
VD d 0 pwl(0 0 1n 0 1.05n {vsupply} 3n {vsupply} 3.05n 0 {t_w1+3n} 0 {t_w1+3.05n} {vsupply} {t_w2+2n} {vsupply} {t_w2+2.05n} 0)
X1 d gate q vdd 0 rh_dlhq_1
CQ q 0 5f

.tran 1p {t_end} 0 10p

.meas tran tdq_rise trig v(d) val={vsupply/2} rise=1 targ v(q) val={vsupply/2} rise=1
.meas tran q_write1 find v(q) at=1.95n
.meas tran q_hold1 min v(q) from=2n to={t_w1}
.meas tran la_hold1 find v(x1.la) at={t_w1}
.meas tran lb_hold1 find v(x1.lb) at={t_w1}
.meas tran lc_hold1 find v(x1.lc) at={t_w1}
.meas tran ld_hold1 find v(x1.ld) at={t_w1}
.meas tran tgq_fall trig v(gate) val={vsupply/2} rise=1 targ v(q) val={vsupply/2} fall=1
.meas tran q_write0 find v(q) at={t_w1+1.95n}
.meas tran q_hold0 max v(q) from={t_w1+2n} to={t_w2}
.meas tran la_hold0 find v(x1.la) at={t_w2}
.meas tran lb_hold0 find v(x1.lb) at={t_w2}
.meas tran lc_hold0 find v(x1.lc) at={t_w2}
.meas tran ld_hold0 find v(x1.ld) at={t_w2}
.meas tran tgq_rise trig v(gate) val={vsupply/2} rise=2 targ v(q) val={vsupply/2} rise=2
.meas tran tdq_fall trig v(d) val={vsupply/2} fall=2 targ v(q) val={vsupply/2} fall=2

.control
set num_threads=1
.endc

.end
