share of a small clock step that reaches a pump node between two conducting diodes
* node n lies between the diode of stage a and the diode of stage b; sources hold the far ends vdrop away
* so that both diodes conduct; a step of vstep on the phase of n moves n by c / (c + cs) of it within 5 ps,
* before the diodes move any charge; with moved = 1 the far ends take the same step, so that the diodes'
* coupling to their neighbours carries no charge and only the capacitance of n to vss holds n back
.param vnode=1.0 vdrop=0.3 vstep=0.01 moved=0

Xa a n phi vss vss vss vss vss ct_pump_pair_stage
Xb n b vss vss vss vss vss vss ct_pump_pair_stage

Vvss vss 0 0
Va a 0 pwl(0 {vnode+vdrop} 1n {vnode+vdrop} 1.001n {vnode+vdrop+moved*vstep})
Vb b 0 pwl(0 {vnode-vdrop} 1n {vnode-vdrop} 1.001n {vnode-vdrop+moved*vstep})
Vphi phi 0 pwl(0 0 1n 0 1.001n {vstep})

.tran 1p 1.02n
.meas tran v_before find v(n) at=0.999n
.meas tran v_after find v(n) at=1.006n
.meas tran share param='(v_after-v_before)/vstep'
.meas tran i_diode_ua find par('-1e6*i(Va)') at=0.999n
.end
