rh_dfrbpq_1 schematic node hit bench
************************************************************************
* hit.cir             single and pair hits on holding storage cells
************************************************************************

.include corner.inc
.include cell.spice

* timing
.param t_ramp=50p t_rise=5p t_fall=50p
.param t_hit=1.8n t_check={t_hit+2n} t_end={t_check+0.1n}
.param i_scale={1/(t_fall-t_rise)}

* stimulus, D is captured on the edge at 0.5 ns and inverted after it
VDD vdd 0 {vsupply}
VRB reset_b 0 {vsupply}
VCH clk_high 0 pwl(0 0 0.5n 0 {0.5n+t_ramp} {vsupply})
VCL clk_low 0 pwl(0 0 0.5n 0 {0.5n+t_ramp} {vsupply} 1n {vsupply} {1n+t_ramp} 0)
VD1 d_one 0 pwl(0 {vsupply} 0.8n {vsupply} {0.8n+t_ramp} 0)
VD0 d_zero 0 pwl(0 0 0.8n 0 {0.8n+t_ramp} {vsupply})

* instances, hit sources and measurements
.include scenario.inc

.tran 100p {t_end}

.control
set num_threads=1
.endc

.end
