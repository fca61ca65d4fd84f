pump stage reset through its nmos switch, from one step above the held voltage
* node k starts vstep above node k-1, which the held input keeps at vhold; the switch gate sits at vdd
.param vhold=1.2 vstep=1.0

Xdut s_in s_out s_phi r_in r_out r_phi rst vss ct_pump_pair
Vvss vss 0 0
Vrst rst 0 {vdd}
Vsin s_in 0 {vhold}
Vrin r_in 0 {vhold}
Vsphi s_phi 0 0
Vrphi r_phi 0 0

.ic v(s_out)={vhold+vstep} v(r_out)={vhold+vstep}
.tran 20p 100n

.meas tran residual_20ns_mv find par('1000*(v(s_out)-v(s_in))') at=20n
.meas tran residual_100ns_mv find par('1000*(v(s_out)-v(s_in))') at=100n
.meas tran fall_1e when par('v(s_out)-v(s_in)')={vstep*0.3679} fall=1
.meas tran fall_36mv when par('v(s_out)-v(s_in)')=0.036 fall=1
.meas tran fall_1e_ns param='fall_1e*1e9'
.meas tran fall_36mv_ns param='fall_36mv*1e9'
.end
