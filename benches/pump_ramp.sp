two six-stage dickson pumps of the operating-point stage, ramped from their start to past vdd
* every node and ramp holds vstart until the first clock edge at t0, which is vin when held = 1 and vss when held = 0;
* the input steps from vstart to vin there
* both phases are low until t0, and the first edge raises the phase of node 1
* dv_mv is the reference ramp less the signal ramp when the signal ramp first crosses vdd, and v_probe the
* signal ramp t_probe after t0, which two runs a few mV apart turn into the ramp's gain from its input;
* e_clock_pj and e_input_pj are the energy that the two phases and the two inputs give both pumps from t0,
* which the control block takes as 2 ns, until the signal ramp crosses vdd; an ideal source gives a capacitor
* on its edge half the energy that a driver from vdd would, so e_driver_pj counts the charge that each phase
* gives while above vdd/2 at vdd
.param vin=0.4 held=1 t0=2n t_probe=20n
.param vstart={held*vin}
.param period={1/f_vtc}

Xp1 s0 s1 phi1 r0 r1 phi1 rst vss ct_pump_pair_stage
Xp2 s1 s2 phi2 r1 r2 phi2 rst vss ct_pump_pair_stage
Xp3 s2 s3 phi1 r2 r3 phi1 rst vss ct_pump_pair_stage
Xp4 s3 s4 phi2 r3 r4 phi2 rst vss ct_pump_pair_stage
Xp5 s4 s5 phi1 r4 r5 phi1 rst vss ct_pump_pair_stage
Xp6 s5 s6 phi2 r5 r6 phi2 rst vss ct_pump_pair_stage
Xout s6 s_ramp vss r6 r_ramp vss rst vss ct_pump_pair_output

Vvss vss 0 0
Vrst rst 0 0
Vsin s0 0 pwl(0 {vstart} {t0} {vstart} {t0+20p} {vin})
Vrin r0 0 pwl(0 {vstart} {t0} {vstart} {t0+20p} {vin})
Vphi1 phi1 0 pulse(0 {vdd} {t0} 20p 20p {period/2-20p} {period})
Vphi2 phi2 0 pulse(0 {vdd} {t0+period/2} 20p 20p {period/2-20p} {period})

.ic v(s1)={vstart} v(s2)={vstart} v(s3)={vstart} v(s4)={vstart} v(s5)={vstart} v(s6)={vstart} v(s_ramp)={vstart}
.ic v(r1)={vstart} v(r2)={vstart} v(r3)={vstart} v(r4)={vstart} v(r5)={vstart} v(r6)={vstart} v(r_ramp)={vstart}
.tran 50p 200n

.meas tran t_cross when v(s_ramp)={vdd} rise=1
.meas tran t_cross_ns param='(t_cross-t0)*1e9'
.meas tran ramp_end find v(s_ramp) at=200n
.meas tran dv_mv find par('1000*(v(r_ramp)-v(s_ramp))') when v(s_ramp)={vdd} rise=1
.meas tran v_probe find v(s_ramp) at={t0+t_probe}

.csparam level={vdd}

.control
run
meas tran t_level when v(s_ramp)=$&level rise=1
let p_clock = -(v(phi1)*i(vphi1) + v(phi2)*i(vphi2))
let p_input = -(v(s0)*i(vsin) + v(r0)*i(vrin))
let q_driver = -(i(vphi1)*(v(phi1) gt level/2) + i(vphi2)*(v(phi2) gt level/2))
meas tran e_clock integ p_clock from=2n to=$&t_level
meas tran e_input integ p_input from=2n to=$&t_level
meas tran q_high integ q_driver from=2n to=$&t_level
let e_clock_pj = e_clock*1e12
let e_input_pj = e_input*1e12
let e_driver_pj = q_high*level*1e12
print e_clock_pj e_input_pj e_driver_pj
wrdata ramp.txt v(s_ramp) v(r_ramp) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)
rusage time
quit
.endc
.end
