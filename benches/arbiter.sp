arbiter decision between two trip edges a time dt apart
* s_in and r_in rise from vss to vdd in linear ramps of tr, s_in first when dt is positive; both are low
* for t0 before the edges and fall together at t_fall; each output drives cload for the flip-flop input
* and its wire, and arbiter_decision.py reads the waveforms in arbiter.txt
* tr of 140 ps is the edge of the latch output inverter (0.84 um pfet, 0.42 um nfet) into this cell and
* 2 fF of wire on sky130 at tt, and slower than that inverter's edge on sg13g2
.param dt=10p tr=140p t0=2n t_fall=8n cload=5f
.param t_s={t0+max(-dt,0)} t_r={t0+max(dt,0)}

Xdut s_in s_d r_in r_d vdd vss ct_arbiter
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vsin s_in 0 pwl(0 0 {t_s} 0 {t_s+tr} {vdd} {t_fall} {vdd} {t_fall+tr} 0)
Vrin r_in 0 pwl(0 0 {t_r} 0 {t_r+tr} {vdd} {t_fall} {vdd} {t_fall+tr} 0)
Csd s_d 0 {cload}
Crd r_d 0 {cload}

.tran 1p 10n 0 2p

.control
run
wrdata arbiter.txt v(s_in) v(r_in) v(s_d) v(r_d)
quit
.endc
.end
