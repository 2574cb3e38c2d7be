rh_dlhq_1 schematic storage-node hit bench
.include corner.inc
.include cell.spice
.include scenario.inc

.param t_rise=5p t_fall=50p t_hit=3n t_check={t_hit+2n} t_end={t_check+0.1n}
.param i_scale={1/(t_fall-t_rise)}
.param v_high={stored} v_low={1-stored}

VDD vdd 0 {vsupply}
VG gate 0 pwl(0 {vsupply} 1n {vsupply} 1.05n 0)
VD d 0 pwl(0 {stored*vsupply} 1.5n {stored*vsupply} 1.55n {v_low*vsupply})
X1 d gate q vdd 0 rh_dlhq_1
CQ q 0 5f

INA x1.la 0 exp(0 {v_high*q_la*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IPA vdd x1.la exp(0 {v_low*q_la*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
INB x1.lb 0 exp(0 {v_low*q_lb*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IPB vdd x1.lb exp(0 {v_high*q_lb*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
INC x1.lc 0 exp(0 {v_high*q_lc*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IPC vdd x1.lc exp(0 {v_low*q_lc*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IND x1.ld 0 exp(0 {v_low*q_ld*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IPD vdd x1.ld exp(0 {v_high*q_ld*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})

.tran 1p {t_end} 0 5p

.meas tran q_before find v(q) at={t_hit-0.1n}
.meas tran la_before find v(x1.la) at={t_hit-0.1n}
.meas tran lb_before find v(x1.lb) at={t_hit-0.1n}
.meas tran lc_before find v(x1.lc) at={t_hit-0.1n}
.meas tran ld_before find v(x1.ld) at={t_hit-0.1n}
.meas tran q_after find v(q) at={t_check}
.meas tran la_after find v(x1.la) at={t_check}
.meas tran lb_after find v(x1.lb) at={t_check}
.meas tran lc_after find v(x1.lc) at={t_check}
.meas tran ld_after find v(x1.ld) at={t_check}
.meas tran la_min min v(x1.la) from={t_hit} to={t_check}
.meas tran lb_min min v(x1.lb) from={t_hit} to={t_check}
.meas tran lc_min min v(x1.lc) from={t_hit} to={t_check}
.meas tran ld_min min v(x1.ld) from={t_hit} to={t_check}
.meas tran la_max max v(x1.la) from={t_hit} to={t_check}
.meas tran lb_max max v(x1.lb) from={t_hit} to={t_check}
.meas tran lc_max max v(x1.lc) from={t_hit} to={t_check}
.meas tran ld_max max v(x1.ld) from={t_hit} to={t_check}

.control
set num_threads=1
.endc

.end
