Common-mode conversion, input impedance, lead current and gain error at the electrodes
.include $ROOT/cells/int1.spice

* supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* electrode sources at 0.3 V common mode
vsourcep sourcep 0 dc 0.3 ac 0
vsourcen sourcen 0 dc 0.3 ac 0

* electrodes, 1 kOhm in series with 51 kOhm || 47 nF a lead
rseriesp sourcep ap 1k
rseriesn sourcen an 1k
rtissuep ap bp 51k
ctissuep ap bp 47n
rtissuen an inn 51k
ctissuen an inn 47n

* imbalance network in lead p, 51 kOhm || 47 nF
rimbalance bp inp 51k
cimbalance bp inp 47n

* first integrator at the typical word, tuning bank parked
xinput inp inn ip in 0 input_rc
vhigh high 0 {vdd}
xint1 ip in x1p x1n 0 0 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib1 dacp dacn vdd 0 int1

* DAC average in place of the modulator loop
* In band the loop sets the DAC's average difference to cancel the input current, so the
* virtual grounds stay at zero difference. With the DAC ends at AC ground instead, x1 would
* need 16,000 times the input at 1 Hz, beyond ota1's gain. The DAC ends follow four times x1's
* difference about vref/2, the drivers' common mode, which keeps x1 within 50 mV of its own
* common mode at full scale.
elevel level 0 vref 0 0.5
eholdp dacp level x1p x1n 2
eholdn dacn level x1n x1p 2
.nodeset v(vcm)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(ip)=0.3 v(in)=0.3

.control
* start every figure at a sentinel
* Each analysis starts from the const plot, so a failed one leaves its figures at the
* sentinel instead of reading the previous plot.
let cm_imbalance_50hz_db = -1e30
let cm_imbalance_60hz_db = -1e30
let cm_balanced_50hz_db = -1e30
let cm_balanced_60hz_db = -1e30
let zin_p_mohm = -1e30
let zin_n_mohm = -1e30
let lead_na = -1e30
let electrode_gain_pct = -1e30
let differential_50hz = -1e30
let differential_60hz = -1e30
let differential_1hz = -1e30
let common_ok = 0
let full_scale_ok = 0

* check the hold at zero input
setplot const
op
let dac_error = abs(v(dacp) - 0.3) + abs(v(dacn) - 0.3)
let ground_error = abs(v(xint1.sp) - 0.3) + abs(v(xint1.sn) - 0.3)
let common_ok = dac_error lt 0.01 and ground_error lt 0.01
echo "dac ends $&v(dacp) $&v(dacn) V, virtual grounds $&v(xint1.sp) $&v(xint1.sn) V at zero input"

* take the lead current at +1.0 FS on balanced leads
* The DAC ends must sit the pins' difference either side of 0.3 V, which is 0.2 V less the
* electrodes' drop.
alter rimbalance = 1e-3
alter vsourcep dc = 0.4
alter vsourcen dc = 0.2
setplot const
op
let lead_na = 1e9 * max(abs(i(vsourcep)), abs(i(vsourcen)))
let swing = v(inp) - v(inn)
let dac_error = abs(v(dacp) - 0.3 + swing) + abs(v(dacn) - 0.3 - swing)
let ground_error = abs(v(xint1.sp) - 0.3) + abs(v(xint1.sn) - 0.3)
let full_scale_ok = dac_error lt 0.01 and ground_error lt 0.01
echo "dac ends $&v(dacp) $&v(dacn) V, virtual grounds $&v(xint1.sp) $&v(xint1.sn) V at +1.0 FS"
alter vsourcep dc = 0.3
alter vsourcen dc = 0.3

* drive 1 V differential, then 1 V common mode, with the imbalance network in lead p
alter rimbalance = 51k
alter vsourcep acmag = 0.5
alter vsourcen acmag = 0.5
alter vsourcen acphase = 180
setplot const
ac lin 3 50 60
let differential_50hz = abs(v(x1p)[0] - v(x1n)[0])
let differential_60hz = abs(v(x1p)[2] - v(x1n)[2])
alter vsourcep acmag = 1
alter vsourcen acmag = 1
alter vsourcen acphase = 0
setplot const
ac lin 3 50 60
let cm_imbalance_50hz_db = 20 * log10(abs(v(x1p)[0] - v(x1n)[0]) / differential_50hz)
let cm_imbalance_60hz_db = 20 * log10(abs(v(x1p)[2] - v(x1n)[2]) / differential_60hz)

* repeat on balanced leads, the imbalance network shorted
alter rimbalance = 1e-3
let differential_50hz = -1e30
let differential_60hz = -1e30
alter vsourcep acmag = 0.5
alter vsourcen acmag = 0.5
alter vsourcen acphase = 180
setplot const
ac lin 3 50 60
let differential_50hz = abs(v(x1p)[0] - v(x1n)[0])
let differential_60hz = abs(v(x1p)[2] - v(x1n)[2])
alter vsourcep acmag = 1
alter vsourcen acmag = 1
alter vsourcen acphase = 0
setplot const
ac lin 3 50 60
let cm_balanced_50hz_db = 20 * log10(abs(v(x1p)[0] - v(x1n)[0]) / differential_50hz)
let cm_balanced_60hz_db = 20 * log10(abs(v(x1p)[2] - v(x1n)[2]) / differential_60hz)

* compare the 1 Hz differential gain through the electrodes with that from shorted electrodes
alter vsourcep acmag = 0.5
alter vsourcen acmag = 0.5
alter vsourcen acphase = 180
setplot const
ac lin 1 1 1
let differential_1hz = abs(v(x1p) - v(x1n))
alter rseriesp = 1e-3
alter rseriesn = 1e-3
alter rtissuep = 1e-3
alter rtissuen = 1e-3
setplot const
ac lin 1 1 1
let electrode_gain_pct = 100 * (differential_1hz / abs(v(x1p) - v(x1n)) - 1)

* drive each pin at 10 Hz through its electrode, the other pin held at 0.3 V
alter vsourcen acmag = 0
alter vsourcen acphase = 0
alter vsourcep acmag = 1
alter rseriesp = 1k
alter rtissuep = 51k
setplot const
ac lin 1 10 10
let zin_p_mohm = 1e-6 * abs(v(inp)) / abs(i(vsourcep))
alter vsourcep acmag = 0
alter vsourcen acmag = 1
alter rseriesp = 1e-3
alter rtissuep = 1e-3
alter rseriesn = 1k
alter rtissuen = 51k
setplot const
ac lin 1 10 10
let zin_n_mohm = 1e-6 * abs(v(inn)) / abs(i(vsourcen))

* fail on a wrong operating point or a missing or non-finite figure
if common_ok = 0
  echo "error: the DAC ends or the virtual grounds are off 0.3 V at zero input"
  quit 1
end
if full_scale_ok = 0
  echo "error: the DAC ends are off the NRZ average or the virtual grounds off 0.3 V at +1.0 FS"
  quit 1
end
foreach figure cm_imbalance_50hz_db cm_imbalance_60hz_db cm_balanced_50hz_db cm_balanced_60hz_db zin_p_mohm zin_n_mohm lead_na electrode_gain_pct
  let value = $figure
  if value > -1e29 and value < 1e29
    echo "$figure = $&value"
  else
    echo "error: no finite $figure"
    quit 1
  end
end
.endc
.end
