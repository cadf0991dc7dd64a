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
