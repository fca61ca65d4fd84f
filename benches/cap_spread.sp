pump capacitor of the signal side against the reference side, by the divider that the two make
* the two capacitors of the stage pair share node x, a step on the signal phase moves x by
* c_sig / (c_sig + c_ref + c_par), and ratio_pct is c_sig against c_ref and c_par, in per cent
.param vstep=1.0

Xdut x x phi x x vss vss vss ct_pump_pair_stage
Vvss vss 0 0
Vphi phi 0 pwl(0 0 1n 0 1.01n {vstep})

.ic v(x)=0
.tran 10p 2n
.meas tran share find par('v(x)/vstep') at=2n
.meas tran ratio_pct param='100*(share/(1-share)-1)'
.end
