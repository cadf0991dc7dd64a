* One cold wake, no force

* power-down released after the supply has settled
vpd pdsource 0 pwl(0 0 {ramp_time} {vdd} 80u {vdd} 80.002u 0)
rpd pdsource pd 50

* force pins low
vforce forcesource 0 0
rforce forcesource force_en 50
rfw0 forcesource fw0 50
rfw1 forcesource fw1 50
rfw2 forcesource fw2 50
rfw3 forcesource fw3 50
rfw4 forcesource fw4 50

* chop pin at the level that the deck's chop parameter sets
vchop chopsource 0 pwl(0 0 {ramp_time} {chop * vdd})
rchop chopsource chop_en 50

* time grid for the wake
* The bias cell starts up in the first microsecond after pd falls, and a step of 20 ns there
* once stopped a run with 'timestep too small' (doc/failures.rst). A breakpoint every 20 ns
* to 81.6 us keeps the step short.
vwakegrid wakegrid 0 pulse(0 1 80u 20n 20n 20n 80n 20)
rwakegrid wakegrid 0 1k
