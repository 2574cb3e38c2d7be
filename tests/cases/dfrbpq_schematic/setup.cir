rh_dfrbpq_1 schematic setup bench
************************************************************************
* setup.cir           D moved ever closer to the capturing edge
************************************************************************

.include corner.inc
.include cell.spice

* timing, slews of 96.6 ps from 20 to 80 %
.param t_ramp={96.6p/0.6} t_edge=2n t_end={t_edge+0.9n}

* stimulus, rising edges at 0.5 ns and t_edge
VDD vdd 0 {vsupply}
VRB reset_b 0 {vsupply}
VCK clk 0 pulse(0 {vsupply} {0.5n-t_ramp/2} {t_ramp} {t_ramp} {0.75n-t_ramp} 1.5n)

* instances with their own D, and measurements
.include scenario.inc

.tran 20p {t_end}

.control
set num_threads=1
.endc

.end
