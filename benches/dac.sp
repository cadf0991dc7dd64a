DAC drivers: on-resistance of each output and the match of their edges

* feed the supply and the reference with its off-chip decoupling
vsupply vdd 0 {vdd}
vreference reference 0 {vref}
rreference reference vref 10
creference vref 0 100n

* drive q and qb as the comparator's latch does, 2 ns edges through 50 Ohm
* The state sources set the operating point of the on-resistance runs; the pulses,
* zero at the operating point, toggle the bit in the transient.
vstate qstate 0 0
vpulse qpulse qstate pulse(0 {vdd} 1u 2n 2n 1u 2u)
rq qpulse q 50
vstateb qbstate 0 {vdd}
vpulseb qbpulse qbstate pulse(0 {-vdd} 1u 2n 2n 1u 2u)
rqb qbpulse qb 50

* converting: tune, frz and pd low
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac

* load with Rdac1 and Rdac2 into the virtual grounds
vground virtual 0 {vref/2}
xrdacp1 dacp rdacp1 0 rppd w=0.5u l=778.5u b=0
xrdacp2 rdacp1 rdacp2 0 rppd w=0.5u l=778.5u b=0
xrdacp3 rdacp2 rdacp3 0 rppd w=0.5u l=778.5u b=0
xrdacp4 rdacp3 rdacp4 0 rppd w=0.5u l=778.5u b=0
xrdacp5 rdacp4 virtual 0 rppd w=0.5u l=778.5u b=0
xrdacn1 dacn rdacn1 0 rppd w=0.5u l=778.5u b=0
xrdacn2 rdacn1 rdacn2 0 rppd w=0.5u l=778.5u b=0
xrdacn3 rdacn2 rdacn3 0 rppd w=0.5u l=778.5u b=0
xrdacn4 rdacn3 rdacn4 0 rppd w=0.5u l=778.5u b=0
xrdacn5 rdacn4 virtual 0 rppd w=0.5u l=778.5u b=0
xrdac2p dac2p virtual 0 rppd w=0.5u l=16200u b=0
xrdac2n dac2n virtual 0 rppd w=0.5u l=16200u b=0

* inject a test current into one output at a time, AC only
iprobe1 0 dacp dc 0 ac 0
iprobe2 0 dacn dc 0 ac 0
iprobe3 0 dac2p dc 0 ac 0
iprobe4 0 dac2n dc 0 ac 0

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let supply_level = v(vdd)
set high = "$&supply_level"
let reference_level = v(vref)
set reference = "$&reference_level"
set ron_p_value = 0
set ron_n_value = 0
set failed = 0

* read each output's impedance in both bit states
foreach state 0 1
  if $state = 1
    alter vstate dc = $high
    alter vstateb dc = 0
  end
  op
  set operating = $curplot
  foreach probe 1 2 3 4
    alter iprobe$probe acmag = 1
    ac lin 1 1 1
    alter iprobe$probe acmag = 0
    set output = $curplot
    setplot $operating
    if $probe = 1
      let level = v(dacp)
    end
    if $probe = 2
      let level = v(dacn)
    end
    if $probe = 3
      let level = v(dac2p)
    end
    if $probe = 4
      let level = v(dac2n)
    end
    if $probe = 1
      let impedance = mag({$output}.v(dacp))
    end
    if $probe = 2
      let impedance = mag({$output}.v(dacn))
    end
    if $probe = 3
      let impedance = mag({$output}.v(dac2p))
    end
    if $probe = 4
      let impedance = mag({$output}.v(dac2n))
    end

    * check the level and file the impedance under its device
    let ron_p = $ron_p_value
    let ron_n = $ron_n_value
    if level gt $reference - 0.05
      echo "state $state output $probe: high, $&impedance Ohm"
      if impedance gt ron_p
        let ron_p = impedance
      end
    else
      if level lt 0.05
        echo "state $state output $probe: low, $&impedance Ohm"
        if impedance gt ron_n
          let ron_n = impedance
        end
      else
        echo "error: output $probe at $&level V in state $state, neither rail"
        set failed = 1
      end
    end
    set ron_p_value = "$&ron_p"
    set ron_n_value = "$&ron_n"
  end
end
if $failed gt 0
  quit 1
end

* toggle the bit and time every output's crossing of vref/2
alter vstate dc = 0
alter vstateb dc = $high
tran 0.1n 4u 0 1n
let half = $reference / 2
let samples = length(time)
let index = vector(samples)
let spread = 0
let delay = 0
foreach edge 1u 2u
  let earliest = 1
  let latest = 0
  foreach output dacp dacn dac2p dac2n
    let start = $edge - 1n
    let last = vecmax(index * (time lt start))
    let was_high = v($output)[$&last] gt half
    let crossed = (time gt start) * (time lt start + 0.5u) * ((v($output) gt half) ne was_high)
    let k = vecmin(index * crossed + 1e9 * (1 - crossed))
    if k ge samples
      echo "error: $output does not switch at $edge"
      quit 1
    end
    let j = k - 1
    let at = time[$&j] + (half - v($output)[$&j]) * (time[$&k] - time[$&j]) / (v($output)[$&k] - v($output)[$&j])
    if at lt earliest
      let earliest = at
    end
    if at gt latest
      let latest = at
    end
    if at - $edge gt delay
      let delay = at - $edge
    end
  end
  echo "edge at $edge: outputs cross from $&earliest to $&latest s"
  if latest - earliest gt spread
    let spread = latest - earliest
  end
end

let ron_p_ohm = $ron_p_value
let ron_n_ohm = $ron_n_value
let edge_match_ns = spread * 1e9
let delay_ns = delay * 1e9
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "edge_match_ns = $&edge_match_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
