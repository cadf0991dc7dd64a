Comparator decision time at 1 mV and 100 mV, and kickback
* strobe every 25 us so that the 2 us input network settles between decisions
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 5u 2n 2n 1.95u 25u)
rclock clocksource clk 50

* drive x2 differentially about 0.3 V: +100, -100, +100, -1, +1 mV
vinp inp 0 pwl(0 0.35 8u 0.35 8.01u 0.25 33u 0.25 33.01u 0.35 58u 0.35 58.01u 0.2995 83u 0.2995 83.01u 0.3005)
vinn inn 0 pwl(0 0.25 8u 0.25 8.01u 0.35 33u 0.35 33.01u 0.25 58u 0.25 58.01u 0.3005 83u 0.3005 83.01u 0.2995)
rsourcep inp x2p 1meg
rsourcen inn x2n 1meg
csourcep x2p 0 2p
csourcen x2n 0 2p

xcomparator x2p x2n clk q qb vdd 0 comparator

* load q and qb with the DAC and a logic input
vreference vref 0 {vref}
vground vcm 0 0.3
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
rdacp dacp vcm 2meg
rdacn dacn vcm 2meg
rdac2p dac2p vcm 3.33meg
rdac2n dac2n vcm 3.33meg
xlogicp qlogic q vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.38p ad=0.38p ps=2.92u pd=2.92u
xlogicn qlogic q 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.25p ad=0.25p ps=2.16u pd=2.16u

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 1n 110u 0 20n
let half = v(vdd)[0] / 2
let samples = length(time)
let index = vector(samples)
let failed = 0
let fast = 1
let slow = 0
let kickback = 0

foreach strobe 2 3 4 5
  * find the clock edge near its nominal time, interpolated
  let nominal = 5u + ($strobe - 1) * 25u
  let start = nominal - 0.5u
  let crossed = (time gt start) * (v(clk) gt half)
  let k = vecmin(index * crossed + 1e9 * (1 - crossed))
  if k ge samples
    echo "error: no clock edge at strobe $strobe"
    quit 1
  end
  let j = k - 1
  let edge = time[$&j] + (half - v(clk)[$&j]) * (time[$&k] - time[$&j]) / (v(clk)[$&k] - v(clk)[$&j])
  let edge_index = j

  * time q and qb from the clock edge, and take the later
  let decision = 0
  foreach output q qb
    let before = v($output)[$&edge_index] gt half
    let crossed = (time gt edge) * (time lt edge + 1u) * ((v($output) gt half) ne before)
    let k = vecmin(index * crossed + 1e9 * (1 - crossed))
    if k ge samples
      echo "error: $output did not switch at strobe $strobe"
      quit 1
    end
    let j = k - 1
    let switched = time[$&j] + (half - v($output)[$&j]) * (time[$&k] - time[$&j]) / (v($output)[$&k] - v($output)[$&j])
    if switched - edge gt decision
      let decision = switched - edge
    end
  end

  * check the sign: q high after the strobes with x2p above x2n
  let settled = (time gt edge + 1u) * (time lt edge + 1.5u)
  let level = mean(v(q) * settled) / mean(settled)
  let expected = ($strobe eq 3) + ($strobe eq 5)
  if (level gt half) ne expected
    echo "error: wrong decision at strobe $strobe"
    let failed = 1
  end
  echo "strobe $strobe: decision $&decision s"

  if $strobe lt 4
    if decision lt fast
      let fast = decision
    end
  else
    if decision gt slow
      let slow = decision
    end

    * take the kickback on x2p - x2n over the strobe and the following reset
    let before = v(x2p)[$&edge_index] - v(x2n)[$&edge_index]
    let window = (time gt edge) * (time lt edge + 3u)
    let kick = vecmax(abs(v(x2p) - v(x2n) - before) * window)
    let common = vecmax(abs(v(x2p) - v(x2p)[$&edge_index]) * window)
    echo "strobe $strobe: differential kick $&kick V, common-mode kick $&common V"
    if kick gt kickback
      let kickback = kick
    end
  end
end

if failed gt 0
  quit 1
end
let t1mv_ns = slow * 1e9
let t100mv_ns = fast * 1e9
let spread_ns = t1mv_ns - t100mv_ns
let kickback_mv = kickback * 1e3
echo "t1mv_ns = $&t1mv_ns"
echo "t100mv_ns = $&t100mv_ns"
echo "spread_ns = $&spread_ns"
echo "kickback_mv = $&kickback_mv"
.endc
.end
