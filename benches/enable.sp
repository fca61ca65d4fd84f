enable flip-flops of both sides through two conversions, cleared between them as in the slice
* clr falls at t_free while clk_smp is low, and clk_smp rises at t_set1. Each side is then cleared with clk_smp high
* (s at t_trip, r 1 ns later), clk_smp falls at t_hold, clr falls again at t_free2 and clk_smp rises at t_set2.
* en carries cen, the clock gate's en input with its wiring as extracted
.param tr=100p cen=45f
.param t_free=2n t_set1=5n t_trip=10n t_hold=15n t_free2=17n t_set2=20n
.param low_share=0.1

Xdut s_clr s_en r_clr r_en clk_smp vdd vss ct_enable_pair
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vclk clk_smp 0 pwl(0 0 {t_set1} 0 {t_set1+tr} {vdd} {t_hold} {vdd} {t_hold+tr} 0 {t_set2} 0 {t_set2+tr} {vdd})
Vsclr s_clr 0 pwl(0 {vdd} {t_free} {vdd} {t_free+tr} 0 {t_trip} 0 {t_trip+tr} {vdd} {t_free2} {vdd}
+ {t_free2+tr} 0)
Vrclr r_clr 0 pwl(0 {vdd} {t_free} {vdd} {t_free+tr} 0 {t_trip+1n} 0 {t_trip+1n+tr} {vdd} {t_free2} {vdd}
+ {t_free2+tr} 0)
Csen s_en vss {cen}
Cren r_en vss {cen}

.tran 2p 25n

* clock to output on both conversions
.meas tran clk_q1_s trig v(clk_smp) val={vdd/2} rise=1 targ v(s_en) val={vdd/2} rise=1
.meas tran clk_q1_r trig v(clk_smp) val={vdd/2} rise=1 targ v(r_en) val={vdd/2} rise=1
.meas tran clk_q2_s trig v(clk_smp) val={vdd/2} rise=2 targ v(s_en) val={vdd/2} rise=2
.meas tran clk_q2_r trig v(clk_smp) val={vdd/2} rise=2 targ v(r_en) val={vdd/2} rise=2
.meas tran clk_q_s_ps param='max(clk_q1_s, clk_q2_s)*1e12'
.meas tran clk_q_r_ps param='max(clk_q1_r, clk_q2_r)*1e12'
.meas tran clk_q_ps param='max(clk_q_s_ps, clk_q_r_ps)'
.meas tran clk_q_skew_ps param='floor(abs(clk_q_s_ps-clk_q_r_ps)*1000+0.5)/1000'

* clear to output
.meas tran clr_q_s trig v(s_clr) val={vdd/2} rise=1 targ v(s_en) val={vdd/2} fall=1
.meas tran clr_q_r trig v(r_clr) val={vdd/2} rise=1 targ v(r_en) val={vdd/2} fall=1
.meas tran clr_q_s_ps param='clr_q_s*1e12'
.meas tran clr_q_r_ps param='clr_q_r*1e12'
.meas tran clr_q_ps param='max(clr_q_s_ps, clr_q_r_ps)'

* en held low from the fall of clr to the next rise of clk_smp
.meas tran free1_s max v(s_en) from={t_free} to={t_set1}
.meas tran free1_r max v(r_en) from={t_free} to={t_set1}
.meas tran free2_s max v(s_en) from={t_hold+tr} to={t_set2}
.meas tran free2_r max v(r_en) from={t_hold+tr} to={t_set2}
.meas tran free_peak_mv param='max(max(free1_s, free1_r), max(free2_s, free2_r))*1000'
.meas tran stays_low param='free_peak_mv < low_share*vdd*1000 ? 1 : 0'
.end
