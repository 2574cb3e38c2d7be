rh_dfrbpq_1 schematic capture bench
************************************************************************
* capture.cir         D toggling every cycle, 200 MHz clock
************************************************************************

.include corner.inc
.include cell.spice

* timing, D changes 1 ns after each edge
.param t_period=5n t_first=5n t_release=3n t_change=1n
.param t_ramp={96.6p/0.6}
.param t_sample=2n t_end={t_first+15*t_period+t_sample+0.1n}

* stimulus
VDD vdd 0 {vsupply}
VRB reset_b 0 pwl(0 0 {t_release} 0 {t_release+t_ramp} {vsupply})
VCK clk 0 pulse(0 {vsupply} {t_first-t_ramp/2} {t_ramp} {t_ramp} {t_period/2-t_ramp} {t_period})
VD d 0 pulse(0 {vsupply} {t_first-t_period+t_change-t_ramp/2} {t_ramp} {t_ramp} {t_period-t_ramp} {2*t_period})
X1 clk d reset_b q vdd 0 rh_dfrbpq_1
CQ q 0 23.4f

.tran 50p {t_end}

* Q after each edge, D is 1 on even edges
.meas tran q_reset find v(q) at={t_release-0.1n}
.meas tran q_1 find v(q) at={t_first+0*t_period+t_sample}
.meas tran q_2 find v(q) at={t_first+1*t_period+t_sample}
.meas tran q_3 find v(q) at={t_first+2*t_period+t_sample}
.meas tran q_4 find v(q) at={t_first+3*t_period+t_sample}
.meas tran q_5 find v(q) at={t_first+4*t_period+t_sample}
.meas tran q_6 find v(q) at={t_first+5*t_period+t_sample}
.meas tran q_7 find v(q) at={t_first+6*t_period+t_sample}
.meas tran q_8 find v(q) at={t_first+7*t_period+t_sample}
.meas tran q_9 find v(q) at={t_first+8*t_period+t_sample}
.meas tran q_10 find v(q) at={t_first+9*t_period+t_sample}
.meas tran q_11 find v(q) at={t_first+10*t_period+t_sample}
.meas tran q_12 find v(q) at={t_first+11*t_period+t_sample}
.meas tran q_13 find v(q) at={t_first+12*t_period+t_sample}
.meas tran q_14 find v(q) at={t_first+13*t_period+t_sample}
.meas tran q_15 find v(q) at={t_first+14*t_period+t_sample}
.meas tran q_16 find v(q) at={t_first+15*t_period+t_sample}

* clock to Q
.meas tran tcq_rise trig v(clk) val={vsupply/2} rise=1 targ v(q) val={vsupply/2} rise=1
.meas tran tcq_fall trig v(clk) val={vsupply/2} rise=2 targ v(q) val={vsupply/2} fall=1

.control
set num_threads=1
.endc

.end
