rh_dlhq_1 leakage with D high and the latch closed, long transient hold
************************************************************************
* check_leakage_hold.cir       held-state supply current of rh_dlhq_1
************************************************************************

.lib cornerMOSlv.lib mos_tt
.include rh_dlhq_1.spice
.temp 25

* t_edge is the full swing of the kit's smallest slew (18.6 ps, 20 % to 80 %).
.param vsupply = 1.2
.param t_close = 1n
.param t_data  = 2n
.param t_edge  = 31p
.param t_hold  = 5u
.param t_end   = {t_data + t_hold}
.param t_avg   = {t_end - 1u}

************************************************************************
* Instances
************************************************************************

* X0 stores Q=0 and X1 stores Q=1. Each has a supply of its own, so the
* two held states are read from one run.
VG   gate 0 pwl(0 {vsupply} {t_close} {vsupply} {t_close + t_edge} 0)
VD0  d0   0 pwl(0 0 {t_data} 0 {t_data + t_edge} {vsupply})
VD1  d1   0 {vsupply}
VDD0 vdd0 0 {vsupply}
VDD1 vdd1 0 {vsupply}
X0   d0 gate q0 vdd0 0 rh_dlhq_1
X1   d1 gate q1 vdd1 0 rh_dlhq_1

************************************************************************
* Analysis
************************************************************************

* The current is averaged over the last 1 us of a 5 us hold, to let the
* floating nodes inside off stacks settle.
.options method=gear
.tran 10p {t_end} 0 20n

.meas tran i_q0  avg  i(vdd0)   from={t_avg} to={t_end}
.meas tran i_q1  avg  i(vdd1)   from={t_avg} to={t_end}
.meas tran q_q0  find v(q0)     at={t_end}
.meas tran la_q0 find v(x0.la)  at={t_end}
.meas tran lb_q0 find v(x0.lb)  at={t_end}
.meas tran lc_q0 find v(x0.lc)  at={t_end}
.meas tran ld_q0 find v(x0.ld)  at={t_end}
.meas tran q_q1  find v(q1)     at={t_end}
.meas tran la_q1 find v(x1.la)  at={t_end}
.meas tran lb_q1 find v(x1.lb)  at={t_end}
.meas tran lc_q1 find v(x1.lc)  at={t_end}
.meas tran ld_q1 find v(x1.ld)  at={t_end}

.control
set num_threads=1
.endc

.end
