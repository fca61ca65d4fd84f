clock gate of both sides on the pump's bottom plates, through one conversion
* clk_smp rises t_setup before the clk_vtc edge at t_start and en rises t_en after clk_smp, so the first pulse is
* on phi2. en is high with clk_smp low until t_low, and falls again at t_trip with clk_smp high until t_stop.
* each phase carries the bottom plates of its n_phi stages, each c_pump and 12 % of it to the substrate
.param t_setup=720p t_en=620p tr=100p
.param n_phi1=3 n_phi2=3 c_pump=48f plate_share=0.12
.param period={1/f_vtc} t_low=20n t_start=32.5n t_trip=61n t_stop=80n
.param t_smp={t_start-t_setup} t_rise={t_smp+t_en} t_edges={t_start+1.25*period}
.param cphi1={n_phi1*c_pump*(1+plate_share)} cphi2={n_phi2*c_pump*(1+plate_share)}
.param low_share=0.1

Xdut en s_phi1 s_phi2 en r_phi1 r_phi2 clk_vtc clk_smp vdd vss ct_clock_gate_pair
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvtc clk_vtc 0 pulse(0 {vdd} {t_start-6*period-tr/2} {tr} {tr} {period/2-tr} {period})
Vsmp clk_smp 0 pwl(0 0 {t_smp-tr/2} 0 {t_smp+tr/2} {vdd} {t_stop-tr/2} {vdd} {t_stop+tr/2} 0)
Ven en 0 pwl(0 {vdd} {t_low-tr/2} {vdd} {t_low+tr/2} 0 {t_rise-tr/2} 0 {t_rise+tr/2} {vdd} {t_trip-tr/2} {vdd}
+ {t_trip+tr/2} 0)
Csphi1 s_phi1 vss {cphi1}
Csphi2 s_phi2 vss {cphi2}
Crphi1 r_phi1 vss {cphi1}
Crphi2 r_phi2 vss {cphi2}

.tran 2p {t_stop+2n}

* first pulse: the time that phi2 spends above vdd/2 before phi1 rises, 0 for a runt below it, and its peak
.meas tran first_s integ par('v(s_phi2) > vdd/2 ? 1 : 0') from={t_smp} to={t_start+period/4}
.meas tran first_r integ par('v(r_phi2) > vdd/2 ? 1 : 0') from={t_smp} to={t_start+period/4}
.meas tran first_pulse_ps param='min(first_s, first_r)*1e12'
.meas tran first_peak_s max v(s_phi2) from={t_smp} to={t_start+period/4}
.meas tran first_peak_r max v(r_phi2) from={t_smp} to={t_start+period/4}
.meas tran first_peak_mv param='min(first_peak_s, first_peak_r)*1000'
.meas tran first_peak_share param='first_peak_mv/(vdd*1000)'

* rise and fall times, 10 to 90 %, on the pulses after t_edges
.meas tran rise1_s trig v(s_phi1) val={0.1*vdd} td={t_edges} rise=1 targ v(s_phi1) val={0.9*vdd} td={t_edges} rise=1
.meas tran rise1_r trig v(r_phi1) val={0.1*vdd} td={t_edges} rise=1 targ v(r_phi1) val={0.9*vdd} td={t_edges} rise=1
.meas tran rise2_s trig v(s_phi2) val={0.1*vdd} td={t_edges} rise=1 targ v(s_phi2) val={0.9*vdd} td={t_edges} rise=1
.meas tran rise2_r trig v(r_phi2) val={0.1*vdd} td={t_edges} rise=1 targ v(r_phi2) val={0.9*vdd} td={t_edges} rise=1
.meas tran fall1_s trig v(s_phi1) val={0.9*vdd} td={t_edges} fall=1 targ v(s_phi1) val={0.1*vdd} td={t_edges} fall=1
.meas tran fall1_r trig v(r_phi1) val={0.9*vdd} td={t_edges} fall=1 targ v(r_phi1) val={0.1*vdd} td={t_edges} fall=1
.meas tran fall2_s trig v(s_phi2) val={0.9*vdd} td={t_edges} fall=1 targ v(s_phi2) val={0.1*vdd} td={t_edges} fall=1
.meas tran fall2_r trig v(r_phi2) val={0.9*vdd} td={t_edges} fall=1 targ v(r_phi2) val={0.1*vdd} td={t_edges} fall=1
.meas tran rise_phi1_ps param='max(rise1_s, rise1_r)*1e12'
.meas tran rise_phi2_ps param='max(rise2_s, rise2_r)*1e12'
.meas tran fall_phi1_ps param='max(fall1_s, fall1_r)*1e12'
.meas tran fall_phi2_ps param='max(fall2_s, fall2_r)*1e12'
.meas tran edge_ps param='max(max(rise_phi1_ps, rise_phi2_ps), max(fall_phi1_ps, fall_phi2_ps))'

* skew of s against r at vdd/2, same edge
.meas tran up1_s when v(s_phi1)={vdd/2} rise=1 td={t_edges}
.meas tran up1_r when v(r_phi1)={vdd/2} rise=1 td={t_edges}
.meas tran up2_s when v(s_phi2)={vdd/2} rise=1 td={t_edges}
.meas tran up2_r when v(r_phi2)={vdd/2} rise=1 td={t_edges}
.meas tran down1_s when v(s_phi1)={vdd/2} fall=1 td={t_edges}
.meas tran down1_r when v(r_phi1)={vdd/2} fall=1 td={t_edges}
.meas tran down2_s when v(s_phi2)={vdd/2} fall=1 td={t_edges}
.meas tran down2_r when v(r_phi2)={vdd/2} fall=1 td={t_edges}
.meas tran skew_up param='max(abs(up1_s-up1_r), abs(up2_s-up2_r))'
.meas tran skew_down param='max(abs(down1_s-down1_r), abs(down2_s-down2_r))'
.meas tran skew_ps param='floor(max(skew_up, skew_down)*1e15+0.5)/1000'

* both phases low with clk_smp low and en high, and with en low and clk_smp high
.meas tran held_s1 max v(s_phi1) from=1n to={t_low}
.meas tran held_s2 max v(s_phi2) from=1n to={t_low}
.meas tran held_r1 max v(r_phi1) from=1n to={t_low}
.meas tran held_r2 max v(r_phi2) from=1n to={t_low}
.meas tran stopped_s1 max v(s_phi1) from={t_trip+1n} to={t_stop}
.meas tran stopped_s2 max v(s_phi2) from={t_trip+1n} to={t_stop}
.meas tran stopped_r1 max v(r_phi1) from={t_trip+1n} to={t_stop}
.meas tran stopped_r2 max v(r_phi2) from={t_trip+1n} to={t_stop}
.meas tran held_mv param='max(max(held_s1, held_s2), max(held_r1, held_r2))*1000'
.meas tran stopped_mv param='max(max(stopped_s1, stopped_s2), max(stopped_r1, stopped_r2))*1000'
.meas tran stays_low param='max(held_mv, stopped_mv) < low_share*vdd*1000 ? 1 : 0'

* supply energy of both sides per clk_vtc period, beside the loads' own c v^2
.meas tran q_period integ i(vvdd) from={t_start+period} to={t_start+5*period}
.meas tran e_period_pj param='-q_period*vdd/4*1e12'
.meas tran e_load_pj param='2*(cphi1+cphi2)*vdd*vdd*1e12'
.end
