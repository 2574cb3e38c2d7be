DICE latch reset node hit, shared and split reset inverters
************************************************************************
* reset_hit.cir       reset node hit on a DICE latch
************************************************************************

.lib cornerMOSlv.lib mos_tt
.param vsupply=1.2
.temp 25

.param q_hit=100f
.param t_rise=5p t_fall=50p t_hit=3n t_check={t_hit+2n} t_end={t_check+0.1n}
.param i_scale={1/(t_fall-t_rise)}

************************************************************************
* Latch storage and output
************************************************************************

.SUBCKT dice_latch D GATE Q RST_A RST_C VDD VSS
* gate buffer
XMP1 CLK_N GATE  VDD VDD sg13_lv_pmos w=420n l=130n
XMN1 CLK_N GATE  VSS VSS sg13_lv_nmos w=300n l=130n
XMP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=840n l=130n
XMN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=550n l=130n
* data buffer
XMP3 D_N   D     VDD VDD sg13_lv_pmos w=1.12u l=130n
XMN3 D_N   D     VSS VSS sg13_lv_nmos w=640n  l=130n
XMP4 D_P   D_N   VDD VDD sg13_lv_pmos w=600n  l=130n
XMN4 D_P   D_N   VSS VSS sg13_lv_nmos w=840n  l=130n
* storage cell
XMPA LA    LD    VDD VDD sg13_lv_pmos w=300n l=130n
XMNA LA    LB    VSS VSS sg13_lv_nmos w=300n l=130n
XMXA LA    CLK_P D_P VSS sg13_lv_nmos w=300n l=130n
XMPB LB    LA    VDD VDD sg13_lv_pmos w=300n l=130n
XMNB LB    LC    VSS VSS sg13_lv_nmos w=300n l=130n
XMXB LB    CLK_P D_N VSS sg13_lv_nmos w=300n l=130n
XMPC LC    LB    VDD VDD sg13_lv_pmos w=300n l=130n
XMNC LC    LD    VSS VSS sg13_lv_nmos w=300n l=130n
XMXC LC    CLK_P D_P VSS sg13_lv_nmos w=300n l=130n
XMPD LD    LC    VDD VDD sg13_lv_pmos w=300n l=130n
XMND LD    LA    VSS VSS sg13_lv_nmos w=300n l=130n
XMXD LD    CLK_P D_N VSS sg13_lv_nmos w=300n l=130n
* reset pull-downs
XMRA LA    RST_A VSS VSS sg13_lv_nmos w=300n l=130n
XMRC LC    RST_C VSS VSS sg13_lv_nmos w=300n l=130n
* output
XMP5 Q     LB    VDD VDD sg13_lv_pmos w=1.12u l=130n
XMN5 Q     LB    VSS VSS sg13_lv_nmos w=740n  l=130n
.ENDS

************************************************************************
* Reset inverter variants
************************************************************************

.SUBCKT reset_inverter RESET_B RST VDD VSS
XMP RST RESET_B VDD VDD sg13_lv_pmos w=420n l=130n
XMN RST RESET_B VSS VSS sg13_lv_nmos w=300n l=130n
.ENDS

.SUBCKT reset_hit_latch D GATE RESET_B Q VDD VSS
XINV RESET_B RST VDD VSS reset_inverter
XL   D GATE Q RST RST VDD VSS dice_latch
.ENDS

.SUBCKT reset_split_latch D GATE RESET_B Q VDD VSS
XINVA RESET_B RST_A VDD VSS reset_inverter
XINVC RESET_B RST_C VDD VSS reset_inverter
XL    D GATE Q RST_A RST_C VDD VSS dice_latch
.ENDS

************************************************************************
* Stimulus
************************************************************************

* Both latches are written to Q = 1 through the open gate, then closed
* before the hit so only the reset path can disturb them.
VDD    vdd     0 {vsupply}
VRESET reset_b 0 {vsupply}
VD     d       0 {vsupply}
VG     gate    0 pwl(0 {vsupply} 1n {vsupply} 1.05n 0)

XSHARED d gate reset_b q_shared vdd 0 reset_hit_latch
XSPLIT  d gate reset_b q_split  vdd 0 reset_split_latch
CQS     q_shared 0 5f
CQP     q_split  0 5f

* p-drain hit, current from VDD into the reset net
IHS vdd xshared.rst     exp(0 {q_hit*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})
IHP vdd xsplit.rst_a    exp(0 {q_hit*i_scale} {t_hit} {t_rise} {t_hit} {t_fall})

.tran 1p {t_end} 0 5p

************************************************************************
* Measurements
************************************************************************

.meas tran shared_rst_max   max  v(xshared.rst)     from={t_hit} to={t_check}
.meas tran shared_q_before  find v(q_shared)        at={t_hit-0.1n}
.meas tran shared_la_before find v(xshared.xl.la)   at={t_hit-0.1n}
.meas tran shared_lc_before find v(xshared.xl.lc)   at={t_hit-0.1n}
.meas tran shared_q_after   find v(q_shared)        at={t_check}
.meas tran shared_la_after  find v(xshared.xl.la)   at={t_check}
.meas tran shared_lb_after  find v(xshared.xl.lb)   at={t_check}
.meas tran shared_lc_after  find v(xshared.xl.lc)   at={t_check}
.meas tran shared_ld_after  find v(xshared.xl.ld)   at={t_check}

.meas tran split_rst_max    max  v(xsplit.rst_a)    from={t_hit} to={t_check}
.meas tran split_la_min     min  v(xsplit.xl.la)    from={t_hit} to={t_check}
.meas tran split_q_before   find v(q_split)         at={t_hit-0.1n}
.meas tran split_q_after    find v(q_split)         at={t_check}
.meas tran split_la_after   find v(xsplit.xl.la)    at={t_check}
.meas tran split_lb_after   find v(xsplit.xl.lb)    at={t_check}
.meas tran split_lc_after   find v(xsplit.xl.lc)    at={t_check}
.meas tran split_ld_after   find v(xsplit.xl.ld)    at={t_check}

.control
set num_threads=1
.endc

.end
