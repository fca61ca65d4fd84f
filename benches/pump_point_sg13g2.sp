two seven-stage dickson pumps at the chosen sg13g2 point, each with its filter, from their start to past vdd
* the stage cell, the output cell of 64 fF, and a filter of an rhigh resistor of about 50 kohm into a 40 fF
* cap_cmim at the latch input, the node that the figures read; every node holds vstart until the first
* clock edge at t0, which is vin when held = 1, and both phases are low until t0
* dv_mv is the reference latch input less the signal one when the signal one first crosses vdd, and v_probe
* the signal latch input t_probe after t0; e_driver_pj is the charge that the two phases give while above
* vdd/2, at vdd, from t0 (2 ns in the control block) until the signal latch input crosses vdd
.param vin=0.4 held=1 t0=2n t_probe=20n
.param vstart={held*vin}
.param period={1/f_vtc}

Xp1 s0 s1 phi1 r0 r1 phi1 rst vss ct_pump_pair_stage
Xp2 s1 s2 phi2 r1 r2 phi2 rst vss ct_pump_pair_stage
Xp3 s2 s3 phi1 r2 r3 phi1 rst vss ct_pump_pair_stage
Xp4 s3 s4 phi2 r3 r4 phi2 rst vss ct_pump_pair_stage
Xp5 s4 s5 phi1 r4 r5 phi1 rst vss ct_pump_pair_stage
Xp6 s5 s6 phi2 r5 r6 phi2 rst vss ct_pump_pair_stage
Xp7 s6 s7 phi1 r6 r7 phi1 rst vss ct_pump_pair_stage
Xout s7 s_ramp vss r7 r_ramp vss rst vss ct_pump_pair_output_small
Xsf s_ramp s_latch vss rhigh w=0.5e-6 l=17e-6
Xrf r_ramp r_latch vss rhigh w=0.5e-6 l=17e-6
Xsc s_latch vss cap_cmim w=5.1e-6 l=5.1e-6
Xrc r_latch vss cap_cmim w=5.1e-6 l=5.1e-6

Vvss vss 0 0
Vrst rst 0 0
Vsin s0 0 pwl(0 {vstart} {t0} {vstart} {t0+20p} {vin})
Vrin r0 0 pwl(0 {vstart} {t0} {vstart} {t0+20p} {vin})
Vphi1 phi1 0 pulse(0 {vdd} {t0} 20p 20p {period/2-20p} {period})
Vphi2 phi2 0 pulse(0 {vdd} {t0+period/2} 20p 20p {period/2-20p} {period})

.ic v(s1)={vstart} v(s2)={vstart} v(s3)={vstart} v(s4)={vstart} v(s5)={vstart} v(s6)={vstart} v(s7)={vstart}
.ic v(r1)={vstart} v(r2)={vstart} v(r3)={vstart} v(r4)={vstart} v(r5)={vstart} v(r6)={vstart} v(r7)={vstart}
.ic v(s_ramp)={vstart} v(r_ramp)={vstart} v(s_latch)={vstart} v(r_latch)={vstart}
.tran 50p 200n

.meas tran t_cross when v(s_latch)={vdd} rise=1
.meas tran t_cross_ns param='(t_cross-t0)*1e9'
.meas tran dv_mv find par('1000*(v(r_latch)-v(s_latch))') when v(s_latch)={vdd} rise=1
.meas tran v_probe find v(s_latch) at={t0+t_probe}

.csparam level={vdd}

.control
run
meas tran t_level when v(s_latch)=$&level rise=1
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
wrdata ramp.txt v(s_latch) v(r_latch) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
rusage time
quit
.endc
.end
