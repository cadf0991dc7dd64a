* Chopped amplifier and integrator, cut down
.subckt ota1 inp inn outp outn straight crossed vdd vss

* input chopper
xchopin_straightp gatep straight inp vss sg13_lv_nmos w=2u l=0.13u
xchopin_straightn gaten straight inn vss sg13_lv_nmos w=2u l=0.13u
xchopin_crossedp gatep crossed inn vss sg13_lv_nmos w=2u l=0.13u
xchopin_crossedn gaten crossed inp vss sg13_lv_nmos w=2u l=0.13u

* pair and tail
xinputp drainp gatep tail vdd sg13_lv_pmos w=250u l=4u
xinputn drainn gaten tail vdd sg13_lv_pmos w=250u l=4u
xtail tail tail_gate vdd vdd sg13_lv_pmos w=6u l=2u $ tail source

* output chopper
xchopout_straightp firstp straight drainp vss sg13_lv_nmos w=2u l=0.13u
xchopout_straightn firstn straight drainn vss sg13_lv_nmos w=2u l=0.13u
xchopout_crossedp firstn crossed drainp vss sg13_lv_nmos w=2u l=0.13u
xchopout_crossedn firstp crossed drainn vss sg13_lv_nmos w=2u l=0.13u

* chopped loads, two high
xchopload_straightp firstp straight cascodep vss sg13_lv_nmos w=2u l=0.13u
xchopload_straightn firstn straight cascoden vss sg13_lv_nmos w=2u l=0.13u
xchopload_crossedp firstn crossed cascodep vss sg13_lv_nmos w=2u l=0.13u
xchopload_crossedn firstp crossed cascoden vss sg13_lv_nmos w=2u l=0.13u
xloadp_top cascodep load_gate loadp1 vss sg13_lv_nmos w=24u l=4u
xloadp1 loadp1 load_gate vss vss sg13_lv_nmos w=8u l=8u
xloadn_top cascoden load_gate loadn1 vss sg13_lv_nmos w=24u l=4u
xloadn1 loadn1 load_gate vss vss
+ sg13_lv_nmos w=8u l=8u

* second stage, compensation and sensing, outside the choppers
xdrivep outp firstp vss vss sg13_lv_nmos w=5.4u l=8u
xdriven outn firstn vss vss sg13_lv_nmos w=5.4u l=8u
xmillerp zerop outp cap_cmim w=51.6u l=51.6u
xmillern zeron outn cap_cmim w=51.6u l=51.6u
xnullp zerop firstp vss rppd w=1u l=200u b=0
xnulln zeron firstn vss rppd w=1u l=200u b=0
xsensep outp sense vss rppd w=0.5u l=3892u b=0
xsensen outn sense vss rppd w=0.5u l=3892u b=0
xgate tail_gate tail_gate vdd vdd sg13_lv_pmos w=0.75u l=2u
xbias load_gate load_gate vss vss sg13_lv_nmos w=6u l=4u
.ends ota1

.subckt int1 inp inn x1p x1n straight crossed vdd vss
xota sn sp x1p x1n straight crossed vdd vss ota1
xr1p inp sp vss rppd w=0.5u l=778.5u b=0
xr1n inn sn vss rppd w=0.5u l=778.5u b=0
.ends int1
