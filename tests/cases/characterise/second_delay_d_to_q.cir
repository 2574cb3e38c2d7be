rh_dlhq_1 D to Q delay, transparent latch, slew 96.6 ps, load 23.4 fF
************************************************************************
* second_delay_d_to_q.cir       D to Q delay at one grid point
************************************************************************

.lib cornerMOSlv.lib mos_tt
.include rh_dlhq_1.spice
.temp 25

.param vsupply = 1.2
.param slew    = 96.6p
.param t_ramp  = {slew / 0.6}
.param t_delay = 1n
.param t_width = 3n
.param t_end   = {t_delay + 2 * t_ramp + 2 * t_width}
.param load    = 23.4f
.param v_mid   = {vsupply / 2}

************************************************************************
* Instance
************************************************************************

VDD vdd  0 {vsupply}
VG  gate 0 {vsupply}
VD  d    0 pulse(0 {vsupply} {t_delay} {t_ramp} {t_ramp} {t_width} {4 * t_width})
X1  d gate q vdd 0 rh_dlhq_1
CL  q 0 {load}

************************************************************************
* Analysis
************************************************************************

* The step is held to 1 ps, ten times finer than the characteriser's.
.options method=gear
.tran 0.5p {t_end} 0 1p

.meas tran d_rise    when v(d)=v_mid rise=1
.meas tran q_rise    when v(q)=v_mid rise=1
.meas tran d_fall    when v(d)=v_mid fall=1
.meas tran q_fall    when v(q)=v_mid fall=1
.meas tran q_start   find v(q) at={t_delay}
.meas tran q_high    find v(q) at={t_delay + t_ramp + t_width}
.meas tran q_end     find v(q) at={t_end - 10p}
.meas tran d_slew    trig v(d) val={0.2 * vsupply} rise=1 targ v(d) val={0.8 * vsupply} rise=1

.control
set num_threads=1
.endc

.end
