diode drop of the pump pair's diodes, signal against reference, at one current and source voltage
* each diode carries idiode from its drain and gate into its source, which a source holds at vsource above vss
* the switch beside it has its gate on vss and stays off
.param idiode=2u vsource=0.5

Xdefault d_s_in d_s_out vss d_r_in d_r_out vss vss vss ct_pump_pair
Xstage t_s_in t_s_out vss t_r_in t_r_out vss vss vss ct_pump_pair_stage

Vvss vss 0 0
Vds d_s_out 0 {vsource}
Vdr d_r_out 0 {vsource}
Vts t_s_out 0 {vsource}
Vtr t_r_out 0 {vsource}
Ids 0 d_s_in {idiode}
Idr 0 d_r_in {idiode}
Its 0 t_s_in {idiode}
Itr 0 t_r_in {idiode}

Vsweep sweep 0 0
Rsweep sweep 0 1k
.dc Vsweep 0 1 0.5
.meas dc von_default_mv find par('1000*(v(d_s_in)-v(d_s_out))') at=0.5
.meas dc dvon_default_mv find par('1000*(v(d_s_in)-v(d_s_out)-v(d_r_in)+v(d_r_out))') at=0.5
.meas dc von_stage_mv find par('1000*(v(t_s_in)-v(t_s_out))') at=0.5
.meas dc dvon_stage_mv find par('1000*(v(t_s_in)-v(t_s_out)-v(t_r_in)+v(t_r_out))') at=0.5
.end
