* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
.param f_vtc=200000000.0
.include cells.spice
.param vref_pos=0 dvin_mv=1 vin_conv=-1 vin_next=-1 stop_ns=10 t_cq=0.5n refer=0
.param vin_low={vdd > 1.5 ? 0.3 : 0.1} vin_high={vdd > 1.5 ? 1.1 : 0.6} t_setup={vdd > 1.5 ? 1.12n : 1.0n}
.param position={vref_pos} first={vin_conv} second={vin_next} step_mv={dvin_mv} stop_delay={stop_ns}
.param level={first >= 0 ? first : vin_low + position*(vin_high - vin_low)}
.param next={second >= 0 ? second : level}
.param t_low=20n t_high=80n period={1/f_vtc}
.param t_smp={5n + t_low + period - t_setup} t_fall={t_smp + t_high} t_end={t_fall + t_low}
.param dvin={step_mv*1m} ramp_rate={0.5*1f/(stop_delay*1n)}
Xsam s_vin s_hold s_boost s_reset r_vin r_hold r_boost r_reset clk_smp vdd vss ct_sampler_pair
Xst1 s_hold s1 s_p2 s_hold s_boost s_reset r_hold r1 r_p2 r_hold r_boost r_reset vss ct_stage_pair
Xst2 s1 s2 s_p1 s_hold s_boost s_reset r1 r2 r_p1 r_hold r_boost r_reset vss ct_stage_pair
Xst3 s2 s3 s_p2 s_hold s_boost s_reset r2 r3 r_p2 r_hold r_boost r_reset vss ct_stage_pair
Xst4 s3 s4 s_p1 s_hold s_boost s_reset r3 r4 r_p1 r_hold r_boost r_reset vss ct_stage_pair
Xst5 s4 s5 s_p2 s_hold s_boost s_reset r4 r5 r_p2 r_hold r_boost r_reset vss ct_stage_pair
Xst6 s5 s6 s_p1 s_hold s_boost s_reset r5 r6 r_p1 r_hold r_boost r_reset vss ct_stage_pair
Xst7 s6 s7 s_p2 s_hold s_boost s_reset r6 r7 r_p2 r_hold r_boost r_reset vss ct_stage_pair
Xout s7 s_ramp s_latch s_hold s_boost s_reset r7 r_ramp r_latch r_hold r_boost r_reset vdd vss ct_output_pair
Xclk s_en s_d1 s_d2 r_en r_d1 r_d2 clk_vtc clk_smp vdd vss ct_clock_gate_pair
Vs1 s_d1 s_p1 0
Vs2 s_d2 s_p2 0
Vr1 r_d1 r_p1 0
Vr2 r_d2 r_p2 0
Vvss vss 0 0
Vvdd vdd 0 {vdd}
Vsin s_vin 0 pwl(0 {level} {t_fall} {level} {t_fall+100p} {next})
Vrin r_vin 0 pwl(0 {level+dvin} {t_fall} {level+dvin} {t_fall+100p} {next})
Vsmp clk_smp 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 {t_smp} 0 {t_smp+50p} {vdd} {t_fall} {vdd} {t_fall+50p} 0)
Vvtc clk_vtc 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Bsstop 0 s_stop i={(time > t_smp && (v(s_latch) > vdd || v(s_stop) > 0.01) && v(s_stop) < 1) ? ramp_rate : 0}
Brstop 0 r_stop i={(time > t_smp && (v(r_latch) > vdd || v(r_stop) > 0.01) && v(r_stop) < 1) ? ramp_rate : 0}
Cs_stop s_stop 0 1f
Cr_stop r_stop 0 1f
Bsen s_en_ideal 0 v={(time > t_smp + t_cq && v(s_stop) < 0.5) ? vdd : 0}
Bren r_en_ideal 0 v={(time > t_smp + t_cq && v(r_stop) < 0.5) ? vdd : 0}
Rsen s_en_ideal s_en 1k
Rren r_en_ideal r_en 1k
Csen s_en 0 20f
Cren r_en 0 20f
.ic v(s_stop)=0 v(r_stop)=0
.tran 50p {t_end}
.meas tran t_s when v(s_latch)={vdd} rise=1 from={t_smp}
.meas tran t_r when v(r_latch)={vdd} rise=1 from={t_smp}
.meas tran t_cross_ns param='(t_s-t_smp)*1e9'
.meas tran t_diff_gain_ps param='(t_r-t_s)*1e12'
.meas tran dv_mv find par('1000*(v(r_latch)-v(s_latch))') when v(s_latch)={vdd} rise=1 from={t_smp}
.csparam t_smp_at={t_smp}
.csparam t_fall_at={t_fall}
.csparam t_end_at={t_end}
.csparam vdd_level={vdd}
.csparam refer_run={refer}
.csparam dvin_run={dvin}
.csparam level_run={level}
.csparam next_run={next}
.control
run
meas tran t_sc when v(s_latch)=$&vdd_level rise=1 from=$&t_smp_at
meas tran t_rc when v(r_latch)=$&vdd_level rise=1 from=$&t_smp_at
let supply = -v(vdd)*i(vvdd)
let inputs = -(v(s_vin)*i(vsin) + v(r_vin)*i(vrin))
meas tran e_supply integ supply from=$&t_smp_at to=$&t_sc
meas tran e_input integ inputs from=$&t_smp_at to=$&t_sc
meas tran q_phase_s1 integ i(vs1) from=$&t_smp_at to=$&t_sc
meas tran q_phase_s2 integ i(vs2) from=$&t_smp_at to=$&t_sc
meas tran hold_at_cross find v(s_hold) at=$&t_sc
let hold_droop_mv = (level_run - hold_at_cross)*1000
let energy_pj = (e_supply + e_input)*1e12
let phase_charge_pc = (q_phase_s1 + q_phase_s2)*1e12
print energy_pj phase_charge_pc hold_droop_mv
print t_smp_at t_fall_at t_end_at dvin_run next_run
set filetype=binary
write chain.raw
if refer_run > 0.5
let gain_ps = (t_rc - t_sc)*1e12
set gain_value = $&gain_ps
let step_mv = dvin_run*1000
set step_value = $&step_mv
alterparam dvin_mv=0
reset
run
meas tran t_s0 when v(s_latch)=$&vdd_level rise=1 from=$&t_smp_at
meas tran t_r0 when v(r_latch)=$&vdd_level rise=1 from=$&t_smp_at
let t_diff_ps = (t_r0 - t_s0)*1e12
let offset_mv = -t_diff_ps/($gain_value/$step_value)
print t_diff_ps offset_mv
end
quit
.endc
.param vdd=1.2
.param f_vtc=200000000.0
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
