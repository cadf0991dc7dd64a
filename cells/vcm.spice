* Common-mode reference
.subckt vcm vref vss pd vcm

* open the divider in power-down
xswitch top pd vref vref sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; Ron 5 kOhm at slow

* halve vref
xupper top vcm vss rppd w=0.5u l=2954u b=0 ; 1.5 MOhm
xlower vcm vss vss rppd w=0.5u l=2954u b=0 ; 1.5 MOhm

* decouple
xdecouple vcm vss cap_cmim w=36.5u l=36.5u ; 2 pF, settles to 1% in 10 us
.ends
