rh_dfrbpq_1 schematic reset bench
************************************************************************
* reset.cir           reset with CLK low, high and running
************************************************************************

.include corner.inc
.include cell.spice

* timing
.param t_ramp=50p t_assert=2.2n t_release=7.5n t_end={t_release+0.1n}
.param t_period=2n

* stimulus, Q = 1 is written on the edge at 0.5 ns
VDD vdd 0 {vsupply}
VD d 0 {vsupply}
VRB reset_b 0 pwl(0 {vsupply} {t_assert} {vsupply} {t_assert+t_ramp} 0)
VCL clk_low 0 pwl(0 0 0.5n 0 {0.5n+t_ramp} {vsupply} 1.5n {vsupply} {1.5n+t_ramp} 0)
VCH clk_high 0 pwl(0 0 0.5n 0 {0.5n+t_ramp} {vsupply})
VCR clk_run 0 pulse(0 {vsupply} 0.5n {t_ramp} {t_ramp} {t_period/2-t_ramp} {t_period})
XLOW clk_low d reset_b q_low vdd 0 rh_dfrbpq_1
XHIGH clk_high d reset_b q_high vdd 0 rh_dfrbpq_1
XRUN clk_run d reset_b q_run vdd 0 rh_dfrbpq_1
CLOW q_low 0 5f
CHIGH q_high 0 5f
CRUN q_run 0 5f

.tran 50p {t_end}

* before reset
.meas tran low_q_before find v(q_low) at={t_assert-0.1n}
.meas tran high_q_before find v(q_high) at={t_assert-0.1n}
.meas tran run_q_before find v(q_run) at={t_assert-0.1n}

* Q through the reset, from 1 ns after it is asserted
.meas tran low_q_max max v(q_low) from={t_assert+1n} to={t_release}
.meas tran high_q_max max v(q_high) from={t_assert+1n} to={t_release}
.meas tran run_q_max max v(q_run) from={t_assert+1n} to={t_release}
.meas tran low_clear trig v(reset_b) val={vsupply/2} fall=1 targ v(q_low) val={vsupply/2} fall=1
.meas tran high_clear trig v(reset_b) val={vsupply/2} fall=1 targ v(q_high) val={vsupply/2} fall=1
.meas tran run_clear trig v(reset_b) val={vsupply/2} fall=1 targ v(q_run) val={vsupply/2} fall=1

* storage nodes at the end of the reset
.meas tran low_ma find v(xlow.ma) at={t_release}
.meas tran low_mb find v(xlow.mb) at={t_release}
.meas tran low_mc find v(xlow.mc) at={t_release}
.meas tran low_md find v(xlow.md) at={t_release}
.meas tran low_sa find v(xlow.sa) at={t_release}
.meas tran low_sb find v(xlow.sb) at={t_release}
.meas tran low_sc find v(xlow.sc) at={t_release}
.meas tran low_sd find v(xlow.sd) at={t_release}
.meas tran high_ma find v(xhigh.ma) at={t_release}
.meas tran high_mb find v(xhigh.mb) at={t_release}
.meas tran high_mc find v(xhigh.mc) at={t_release}
.meas tran high_md find v(xhigh.md) at={t_release}
.meas tran high_sa find v(xhigh.sa) at={t_release}
.meas tran high_sb find v(xhigh.sb) at={t_release}
.meas tran high_sc find v(xhigh.sc) at={t_release}
.meas tran high_sd find v(xhigh.sd) at={t_release}
.meas tran run_ma find v(xrun.ma) at={t_release}
.meas tran run_mb find v(xrun.mb) at={t_release}
.meas tran run_mc find v(xrun.mc) at={t_release}
.meas tran run_md find v(xrun.md) at={t_release}
.meas tran run_sa find v(xrun.sa) at={t_release}
.meas tran run_sb find v(xrun.sb) at={t_release}
.meas tran run_sc find v(xrun.sc) at={t_release}
.meas tran run_sd find v(xrun.sd) at={t_release}

.control
set num_threads=1
.endc

.end
