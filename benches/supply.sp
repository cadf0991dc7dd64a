Rejection of supply and reference ripple by the loop filter, at its outputs and referred to the input
.include $ROOT/cells/int1.spice
.include $ROOT/cells/int2.spice

* supply and reference
* The ripple sources sit at the chip's vdd and vref pins, so the board's source impedance and
* decoupling are left out. Each source gets its ripple in turn below.
vsupply vdd 0 dc {vdd} ac 0
vreference vref 0 dc {vref} ac 0
xbias vdd 0 0 ib1 ib2 bias
xvcm vref 0 0 vcm vcm

* logic levels
* The high levels come from the supply pin through 50 Ohm, because the kit cells that drive
* the word, the phases and the comparator's outputs swing to vdd. q and qb stand for the
* comparator's latch in either state, which the control below sets.
rhigh vdd high 50
eq qsource 0 vdd 0 1
eqb qbsource 0 vdd 0 0
rq qsource q 50
rqb qbsource qb 50

* electrodes at 0.3 V common mode through 1 kOhm a lead, then the input filter
vcommon common 0 0.3
vdifference difference 0 dc 0 ac 0
einp sourcep common difference 0 0.5
einn sourcen common difference 0 -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
xinput inp inn ip in 0 input_rc

* loop filter at word 16, converting, tuning bank parked, DAC static on q and qb
xdac q qb 0 0 0 vref 0 dacp dacn dac2p dac2n vdd dac
xint1 ip in x1p x1n 0 0 0 0 vdd 0 0 0 0 0 high high high high high 0 vref vcm ib1 dacp dacn vdd 0 int1
xint2 x1p x1n x2p x2n 0 0 0 0 0 high high high high high 0 vcm ib2 hold2p hold2n vdd 0 int2

* operating-point hold of int1
* In conversion the input and DAC1's average balance at the virtual grounds. With q static,
* this hold returns DAC1's current through R1 and keeps x1 within a few mV of zero difference,
* as the loop keeps it on average. R1 and S_in then carry the input current of the all-ones
* level. The hold acts through the inductors below about 10 mHz.
ehold1p hold1p common x1p x1n 100
ehold1n hold1n common x1n x1p 100
lhold1p hold1p ip 1e15
lhold1n hold1n in 1e15

* operating-point hold of int2
* Each x2 holds the far end of its own side's Rdac2 at DC, and a 1 F block passes DAC2's
* outputs to that end above a microhertz, so DAC2's ripple still reaches int2. The DC current
* that the block stops flows from DAC2 into a copy of Rdac2 to 0.3 V instead.
lhold2p x2p hold2n 1e15
lhold2n x2n hold2p 1e15
cblock2p dac2p hold2p 1
cblock2n dac2n hold2n 1
xload2p dac2p common 0 rppd w=0.5u l=16200u b=0
xload2n dac2n common 0 rppd w=0.5u l=16200u b=0

* start the levels at the common mode and the bias lines near their diodes
* Without the bias lines, one mismatch sample lost its operating point once ota1 carried the
* choppers, and its transient fallback did not settle.
.nodeset v(vcm)=0.3 v(ib1)=0.8 v(ib2)=0.8 v(ip)=0.3 v(in)=0.3 v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3 v(hold2p)=0.3 v(hold2n)=0.3

.control
* collect the outputs of every state, source and frequency
setplot new
set store = $curplot
let x1 = vector(18) * j(0)
let x2 = vector(18) * j(0)
let reference_current = vector(2)
let index = 0
let state = 0

foreach bit 1 0
  setplot $store
  if $bit = 1
    alter @eq[gain] = 1
    alter @eqb[gain] = 0
  else
    alter @eq[gain] = 0
    alter @eqb[gain] = 1
  end

  * check the operating point of this DAC state
  op
  set run = $curplot
  strcmp same $run $store
  if $same = 0
    echo "error: no operating point with q at $bit"
    quit 1
  end
  let ground1 = (v(xint1.sp) + v(xint1.sn)) / 2
  let ground2 = (v(xint2.sp) + v(xint2.sn)) / 2
  let common1 = (v(x1p) + v(x1n)) / 2
  let common2 = (v(x2p) + v(x2n)) / 2
  let difference1 = v(x1p) - v(x1n)
  let difference2 = v(x2p) - v(x2n)
  echo "operating point with q at $bit: virtual grounds $&ground1 and $&ground2 V, output common modes $&common1 and $&common2 V, output differences $&difference1 and $&difference2 V"
  let grounded = (abs(ground1 - 0.3) lt 0.03) and (abs(ground2 - 0.3) lt 0.03)
  let centred = (abs(common1 - 0.3) lt 0.03) and (abs(common2 - 0.3) lt 0.03)
  let held = (abs(difference1) lt 0.03) and (abs(difference2) lt 0.03)
  if grounded < 1
    echo "error: a virtual ground is off 0.3 V with q at $bit"
    quit 1
  end
  if centred < 1
    echo "error: an output common mode is off 0.3 V with q at $bit"
    quit 1
  end
  if held < 1
    echo "error: an integrator's hold failed with q at $bit"
    quit 1
  end
  let load = -i(vreference) * 1e6
  setplot $store
  let reference_current[state] = {$run}.load

  * apply the input, the supply ripple and the reference ripple in turn
  foreach source 1 2 3
    alter @vdifference[acmag] = 0
    alter @vsupply[acmag] = 0
    alter @vreference[acmag] = 0
    if $source = 1
      alter @vdifference[acmag] = 1
    end
    if $source = 2
      alter @vsupply[acmag] = 1
    end
    if $source = 3
      alter @vreference[acmag] = 1
    end

    * take 50 Hz and 1 kHz in one sweep, fs/2 in another
    * Every AC run repeats the operating point, so the sweeps are few. One point a decade from
    * 50 Hz to 1 kHz lands on exactly the two ends, and the frequency check below holds it.
    foreach sweep 1 2
      setplot $store
      if $sweep = 1
        ac dec 1 50 1k
        let expected = vector(2) * 950 + 50
      else
        ac lin 1 128k 128k
        let expected = 128e3
      end
      set run = $curplot
      strcmp same $run $store
      if $same = 0
        echo "error: no AC result with q at $bit, source $source"
        quit 1
      end
      if length(frequency) <> length(expected) or mean(abs(real(frequency) / expected - 1)) > 1e-6
        echo "error: the AC sweep missed its frequencies"
        quit 1
      end
      let output1 = v(x1p) - v(x1n)
      let output2 = v(x2p) - v(x2n)
      setplot $store
      if $sweep = 1
        let x1[index] = {$run}.output1[0]
        let x2[index] = {$run}.output2[0]
        let x1[index + 1] = {$run}.output1[1]
        let x2[index + 1] = {$run}.output2[1]
        let index = index + 2
      else
        let x1[index] = {$run}.output1
        let x2[index] = {$run}.output2
        let index = index + 1
      end
    end
  end
  let state = state + 1
end

* combine the two DAC states
* The half-sum is the zero-input case, where the DAC spends half its time in each state.
* The half-difference is the error in proportion to the signal.
setplot $store
let input1 = (x1[0,2] + x1[9,11]) / 2
let input2 = (x2[0,2] + x2[9,11]) / 2
let supply1 = (x1[3,5] + x1[12,14]) / 2
let supply2 = (x2[3,5] + x2[12,14]) / 2
let reference1 = (x1[6,8] + x1[15,17]) / 2
let reference2 = (x2[6,8] + x2[15,17]) / 2
let supply_proportional2 = (x2[3,5] - x2[12,14]) / 2
let reference_proportional2 = (x2[6,8] - x2[15,17]) / 2

let vdd_x1 = -20 * log10(mag(supply1))
let vdd_x2 = -20 * log10(mag(supply2))
let vdd_input = -20 * log10(mag(supply2 / input2))
let vdd_input_x1 = -20 * log10(mag(supply1 / input1))
let vdd_gain = 20 * log10(mag(supply_proportional2 / input2))
let vref_x1 = -20 * log10(mag(reference1))
let vref_x2 = -20 * log10(mag(reference2))
let vref_input = -20 * log10(mag(reference2 / input2))
let vref_input_x1 = -20 * log10(mag(reference1 / input1))
let vref_gain = 20 * log10(mag(reference_proportional2 / input2))
let vref_ua = mean(reference_current)

* fail on any result that is missing or not finite
let figures = vector(31)
let figures[0] = vref_ua
let position = 1
foreach name vdd_x1 vdd_x2 vdd_input vdd_input_x1 vdd_gain vref_x1 vref_x2 vref_input vref_input_x1 vref_gain
  let row = vector(3) + 1e30
  let row = $name
  let figures[position] = row[0]
  let figures[position + 1] = row[1]
  let figures[position + 2] = row[2]
  let position = position + 3
end
let finite = (figures gt -1e6) and (figures lt 1e6)
if mean(finite) < 1
  echo "error: a rejection is missing or not finite"
  quit 1
end
if vref_ua <= 0
  echo "error: no load current on vref"
  quit 1
end

* print the figures
echo "vref_ua = $&vref_ua"
let column = 0
foreach tag _50hz_db _1khz_db _128khz_db
  foreach name vdd_x1 vdd_x2 vdd_input vdd_input_x1 vdd_gain vref_x1 vref_x2 vref_input vref_input_x1 vref_gain
    let row = $name
    let value = row[column]
    echo "$name$tag = $&value"
  end
  let column = column + 1
end
.endc
.end
