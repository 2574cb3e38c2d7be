rh_dlhq_1 output drive current for an RC estimate of the Q edges
************************************************************************
* check_output_drive.cir       saturation current of the Q driver
************************************************************************

.lib cornerMOSlv.lib mos_tt
.include rh_dlhq_1.spice
.temp 25

************************************************************************
* Instances
************************************************************************

* Both latches are transparent. Q is held at the opposite rail by a
* source, which sees the full saturation current of the driver. Q feeds
* nothing inside the cell, so the stored state is left alone.
VDD  vdd  0 1.2
VHI  hi   0 1.2
VLO  lo   0 0
VQ1  q1   0 0
VQ0  q0   0 1.2
X1   hi hi q1 vdd 0 rh_dlhq_1
X0   lo hi q0 vdd 0 rh_dlhq_1

************************************************************************
* Analysis
************************************************************************

.control
set num_threads=1
op
let i_up   = i(vq1)
let i_down = -i(vq0)
echo i_up = $&i_up
echo i_down = $&i_down
.endc

.end
